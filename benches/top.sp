duitap whole circuit: calibration, then RF

.include ../spice/duitap.sp

.param tclk=38.4615n
.param trel=100n
.param f0=1.732g
.param pavail_dbm=-15
.param iref_bench=20u
.param trf={trel + 44*tclk + 20n}
.param tstop={trf + 25n}

* device under test
Xdut rfin rfout vdd_pa vdd 0 iref clk rst_n mode0 mode1 done code0 code1 code2 code3 code4 duitap

* supplies
Vpa vdd_pa 0 {vdd_pa}
Vdd vdd 0 {vdd}

* reference current with a finite output resistance
Iref 0 iref {iref_bench}
Riref iref 0 5meg

* power mode: MODE[1:0] as a number, 0 (nominal) unless the row gives one
.param mode=0
Vmode0 mode0_src 0 {vdd*(mode - 2*floor(mode/2))}
Rmode0 mode0_src mode0 50
Vmode1 mode1_src 0 {vdd*floor(mode/2)}
Rmode1 mode1_src mode1 50

* clock and reset through 50 ohm with real edges
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})
Rrst rst_src rst_n 50

* RF source through 50 ohm, on after calibration, 50 ohm load
Vrf rf_src 0 sin(0 {sqrt(8*50*1e-3*10**(pavail_dbm/10))} {f0} {trf})
Rsrc rf_src rfin 50
Rload rfout 0 50

* trapezoidal rule and trtol 7 for the whole run
* Gear damps the RF at these step sizes, and with any XSPICE device ngspice
* cuts trtol to 1; xtrtol restores the default. The gain moved by 0.03 dB
* at tt and the run took 35% less time.
* Steps of up to 5 ns let the calibration pass quickly, and the RF's own
* truncation error sets the steps after it: the gain at tt came out the same to
* 0.001 dB as with steps held to 0.2 ns, in less than half the time.
.option method=trap
.tran 0.2n {tstop} 0 5n
.save v(rfout) v(done) v(xdut.xanalog.da_p) v(xdut.xanalog.db_p) v(xdut.xanalog.dout_p)

* calibration finished before the RF
.meas tran t_done when v(done)={vdd/2} rise=1

* idle output and internal drains during calibration
.meas tran idle_rms rms v(rfout) from={trel + 10*tclk} to={trel + 40*tclk}
.meas tran idle_out_dbm param='10*log10(max(idle_rms*idle_rms/50/1e-3, 1e-30))'
.meas tran idle_cell_a_pp pp v(xdut.xanalog.da_p) from={trel + 10*tclk} to={trel + 40*tclk}
.meas tran idle_cell_b_pp pp v(xdut.xanalog.db_p) from={trel + 10*tclk} to={trel + 40*tclk}
.meas tran idle_driver_pp pp v(xdut.xanalog.dout_p) from={trel + 10*tclk} to={trel + 40*tclk}
.meas tran idle_drain_pp_mv param='1000*max(max(idle_cell_a_pp, idle_cell_b_pp), idle_driver_pp)'

.control
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata top_rf.txt v(rfout)
quit
.endc

.end
