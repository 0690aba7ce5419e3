duitap calibration at reset

.include ../spice/duitap.sp

.param tclk=38.4615n
.param trel=100n
.param iref_bench=20u
.param tdone={trel + 44*tclk}
.param tstop={tdone + 100n}

* device under test
Xdut rfin rfout vdd_pa vdd 0 iref clk rst_n mode0 mode1 done code0 code1 code2 code3 code4 duitap

* supplies
Vpa vdd_pa 0 {vdd_pa}
Vdd vdd 0 {vdd}

* reference current with a finite output resistance
Iref 0 iref {iref_bench}
Riref iref 0 5meg

* power mode: MODE[1:0] as a number, 0 (nominal) unless the row gives one
* Its cell target is 490 x IREF times 1.0, 1.15, 0.5 or 0.65.
.param mode=0
.param mode_scale={0.5 + 0.5*(1 - floor(mode/2)) + 0.15*(mode - 2*floor(mode/2))}
Vmode0 mode0_src 0 {vdd*(mode - 2*floor(mode/2))}
Rmode0 mode0_src mode0 50
Vmode1 mode1_src 0 {vdd*floor(mode/2)}
Rmode1 mode1_src mode1 50

* clock and reset through 50 ohm with real edges
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})
Rrst rst_src rst_n 50

* RF port present, source off
Vrf rf_src 0 0
Rsrc rf_src rfin 50
Rload rfout 0 50

* A 1 Tohm shunt on every node lets the operating point converge in every
* mismatch sample; one sample at ss_cold found none without it.
.option rshunt=1e12

* ngspice's own relative tolerance, 1e-3, where the RF benches keep 1e-4
* The figures here are DC currents averaged over 50 ns and the comparator's
* decisions. Against 1e-4 the run takes about 30% fewer iterations, and 83 of
* the 84 runs gave the same code and currents to 0.0002%. In tt sample 2 the
* trial of code 14 fell the other way (code 14 against 13, cells 1.19% against
* 2.81% from target): the replica stood at the trip there.
.option reltol=1e-3

* keep trtol at 7
* With any XSPICE device (the logic's bridges) ngspice cuts trtol from 7 to 1
* for the whole circuit. Codes and currents come out the same to 0.0002% at
* ff_cold with 20 samples, in 30% fewer iterations.
.control
set xtrtol=7
.endc

* steps of up to 10 ns between the clock edges, which are breakpoints
.tran 2n {tstop} 0 10n
.save v(done) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.xanalog.sense)
+ i(vpa) i(vdd) v(xdut.xanalog.xcore.rep_m) v(xdut.xanalog.xcore.xa.m_p) v(xdut.xanalog.xcore.dm)
+ v(xdut.xanalog.xdac.sink) v(xdut.xanalog.xdac.guard) v(xdut.xanalog.xdac.drive) v(xdut.xanalog.ibias)
+ i(l.xdut.xanalog.xroute_ap.lroute) i(l.xdut.xanalog.xroute_an.lroute)
+ i(l.xdut.xanalog.xroute_bp.lroute) i(l.xdut.xanalog.xroute_bn.lroute)

* calibration time
.meas tran t_release when v(rst_n)={vdd/2} rise=1
.meas tran t_done when v(done)={vdd/2} rise=1
.meas tran cycles param='(t_done - t_release)/tclk'

* code held after done
.meas tran bit0 find v(code0) at={tstop - 1n}
.meas tran bit1 find v(code1) at={tstop - 1n}
.meas tran bit2 find v(code2) at={tstop - 1n}
.meas tran bit3 find v(code3) at={tstop - 1n}
.meas tran bit4 find v(code4) at={tstop - 1n}
.meas tran code param='(bit0 > vdd/2) + 2*(bit1 > vdd/2) + 4*(bit2 > vdd/2) + 8*(bit3 > vdd/2) + 16*(bit4 > vdd/2)'

* cell currents against the mode's target
.meas tran ia_p avg i(l.xdut.xanalog.xroute_ap.lroute) from={tstop - 50n} to={tstop}
.meas tran ia_n avg i(l.xdut.xanalog.xroute_an.lroute) from={tstop - 50n} to={tstop}
.meas tran ib_p avg i(l.xdut.xanalog.xroute_bp.lroute) from={tstop - 50n} to={tstop}
.meas tran ib_n avg i(l.xdut.xanalog.xroute_bn.lroute) from={tstop - 50n} to={tstop}
.meas tran cell_a_ma param='-(ia_p + ia_n)*1000'
.meas tran cell_b_ma param='-(ib_p + ib_n)*1000'
.meas tran iq_err_pct param='100*max(abs(cell_a_ma/(mode_scale*490*iref_bench*1000) - 1), abs(cell_b_ma/(mode_scale*490*iref_bench*1000) - 1))'

* a cell's current at the first two trial codes, for the spread of the DAC's base and step
* Trial one (code 16) starts at the rising clock edge at tclk/2 + 5*tclk, trial two
* (8 or 24) at tclk/2 + 13*tclk and trial three at tclk/2 + 21*tclk, with trel as above.
.param t_trial2={tclk/2 + 13*tclk}
.param t_trial3={tclk/2 + 21*tclk}
.meas tran ia_p_trial1 avg i(l.xdut.xanalog.xroute_ap.lroute) from={t_trial2 - 2*tclk} to={t_trial2}
.meas tran ia_n_trial1 avg i(l.xdut.xanalog.xroute_an.lroute) from={t_trial2 - 2*tclk} to={t_trial2}
.meas tran ia_p_trial2 avg i(l.xdut.xanalog.xroute_ap.lroute) from={t_trial3 - 2*tclk} to={t_trial3}
.meas tran ia_n_trial2 avg i(l.xdut.xanalog.xroute_an.lroute) from={t_trial3 - 2*tclk} to={t_trial3}
.meas tran trial2_bit4 find v(code4) at={t_trial3 - 5n}
.meas tran trial1_ma param='-(ia_p_trial1 + ia_n_trial1)*1000'
.meas tran trial2_ma param='-(ia_p_trial2 + ia_n_trial2)*1000'
.meas tran trial2_code param='8 + 16*(trial2_bit4 > vdd/2)'
.meas tran cell_step_ma param='(trial2_ma - trial1_ma)/(trial2_code - 16)'
.meas tran cell_base_ma param='trial1_ma - 16*cell_step_ma'

* quiescent power after done
.meas tran ipa avg i(vpa) from={tstop - 50n} to={tstop}
.meas tran idd avg i(vdd) from={tstop - 50n} to={tstop}
.meas tran pq_mw param='-1000*(ipa*vdd_pa + idd*vdd)'

* headroom of the bias: the DAC's sinks, their cascode, the VG driver and the bias diode's cascode
.meas tran dac_v avg v(xdut.xanalog.xdac.s4) from={tstop - 50n} to={tstop}
.meas tran guard_v avg v(xdut.xanalog.xdac.guard) from={tstop - 50n} to={tstop}
.meas tran drive_v avg v(xdut.xanalog.xdac.drive) from={tstop - 50n} to={tstop}
.meas tran ibias_v avg v(xdut.xanalog.ibias) from={tstop - 50n} to={tstop}
.meas tran diode_lv_drain_v avg v(xdut.xanalog.xcore.dm) from={tstop - 50n} to={tstop}
.meas tran sink_cascode_v param='guard_v - dac_v'
.meas tran driver_v param='vdd_pa - drive_v'
.meas tran diode_cascode_v param='ibias_v - diode_lv_drain_v'

* replica and cell lv drains, compare node
.meas tran rep_lv_drain_v avg v(xdut.xanalog.xcore.rep_m) from={tstop - 50n} to={tstop}
.meas tran cell_lv_drain_v avg v(xdut.xanalog.xcore.xa.m_p) from={tstop - 50n} to={tstop}
.meas tran sense_peak_v max v(xdut.xanalog.sense) from=0 to={tstop}

.end
