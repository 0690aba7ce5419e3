duitap cell current with the code held

.include ../spice/duitap.sp

.param iref_bench=20u
.param code_held=16
.param tstop=200n

* held logic outputs
* Sources stand in for the SAR's outputs and reach the code pins through the
* same buffers and route loads as in cal_logic, in the same order, so each
* mismatch sample draws the same devices as the cal bench's sample of that seed.
.subckt held_logic code0 code1 code2 code3 code4 bias_full bias_plus strobe done vdd vss
Vcode0 code0_in vss {vdd*(code_held - 2*floor(code_held/2))}
Vcode1 code1_in vss {vdd*(floor(code_held/2) - 2*floor(code_held/4))}
Vcode2 code2_in vss {vdd*(floor(code_held/4) - 2*floor(code_held/8))}
Vcode3 code3_in vss {vdd*(floor(code_held/8) - 2*floor(code_held/16))}
Vcode4 code4_in vss {vdd*(floor(code_held/16) - 2*floor(code_held/32))}
Vstrobe strobe_in vss 0
Vdone done_in vss {vdd}
Vbias_full bias_full_in vss {vdd}
Vbias_plus bias_plus_in vss 0
Xbuffer_code0 code0 code0_in vdd vss sg13g2_buf_2
Xbuffer_code1 code1 code1_in vdd vss sg13g2_buf_2
Xbuffer_code2 code2 code2_in vdd vss sg13g2_buf_2
Xbuffer_code3 code3 code3_in vdd vss sg13g2_buf_2
Xbuffer_code4 code4 code4_in vdd vss sg13g2_buf_2
Xbuffer_strobe strobe strobe_in vdd vss sg13g2_buf_4
Xbuffer_done done done_in vdd vss sg13g2_buf_1
Xbuffer_bias_full bias_full bias_full_in vdd vss sg13g2_buf_1
Xbuffer_bias_plus bias_plus bias_plus_in vdd vss sg13g2_buf_1
Croute_code0 code0 vss 30f
Croute_code1 code1 vss 30f
Croute_code2 code2 vss 30f
Croute_code3 code3 vss 30f
Croute_code4 code4 vss 30f
Croute_strobe strobe vss 30f
Croute_bias_full bias_full vss 30f
Croute_bias_plus bias_plus vss 30f
.ends held_logic

* the IP with its logic held
.subckt duitap_held rfin rfout vdd_pa vdd vss iref done code0 code1 code2 code3 code4
Xanalog rfin rfout vdd_pa vdd vss iref code0 code1 code2 code3 code4 bias_full bias_plus strobe cmp duitap_analog
Xlogic code0 code1 code2 code3 code4 bias_full bias_plus strobe done vdd vss held_logic
.ends duitap_held

* device under test
Xdut rfin rfout vdd_pa vdd 0 iref done code0 code1 code2 code3 code4 duitap_held

* supplies
Vpa vdd_pa 0 {vdd_pa}
Vdd vdd 0 {vdd}

* reference current with a finite output resistance
Iref 0 iref {iref_bench}
Riref iref 0 5meg

* RF port present, source off
Vrf rf_src 0 0
Rsrc rf_src rfin 50
Rload rfout 0 50

* shunt every node as the cal bench does
.option rshunt=1e12

* idle current from a short transient, not from the operating point alone
.tran 1n {tstop} 0 10n
.save i(vpa) i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4)
+ i(l.xdut.xanalog.xroute_ap.lroute) i(l.xdut.xanalog.xroute_an.lroute)
+ i(l.xdut.xanalog.xroute_bp.lroute) i(l.xdut.xanalog.xroute_bn.lroute)

* code on the pins
.meas tran bit0 find v(code0) at={tstop}
.meas tran bit1 find v(code1) at={tstop}
.meas tran bit2 find v(code2) at={tstop}
.meas tran bit3 find v(code3) at={tstop}
.meas tran bit4 find v(code4) at={tstop}
.meas tran code param='(bit0 > vdd/2) + 2*(bit1 > vdd/2) + 4*(bit2 > vdd/2) + 8*(bit3 > vdd/2) + 16*(bit4 > vdd/2)'

* cell currents against 490 x IREF
.meas tran ia_p avg i(l.xdut.xanalog.xroute_ap.lroute) from={tstop - 50n} to={tstop}
.meas tran ia_n avg i(l.xdut.xanalog.xroute_an.lroute) from={tstop - 50n} to={tstop}
.meas tran ib_p avg i(l.xdut.xanalog.xroute_bp.lroute) from={tstop - 50n} to={tstop}
.meas tran ib_n avg i(l.xdut.xanalog.xroute_bn.lroute) from={tstop - 50n} to={tstop}
.meas tran cell_a_ma param='-(ia_p + ia_n)*1000'
.meas tran cell_b_ma param='-(ib_p + ib_n)*1000'
.meas tran cell_a_err_pct param='100*(cell_a_ma/(490*iref_bench*1000) - 1)'
.meas tran cell_b_err_pct param='100*(cell_b_ma/(490*iref_bench*1000) - 1)'
.meas tran iq_uncal_pct param='max(abs(cell_a_err_pct), abs(cell_b_err_pct))'

* settling: cell A's current early against late
.meas tran ia_early avg i(l.xdut.xanalog.xroute_ap.lroute) from={tstop - 150n} to={tstop - 100n}
.meas tran drift_pct param='100*abs(ia_p/ia_early - 1)'

* quiescent power
.meas tran ipa avg i(vpa) from={tstop - 50n} to={tstop}
.meas tran idd avg i(vdd) from={tstop - 50n} to={tstop}
.meas tran pq_mw param='-1000*(ipa*vdd_pa + idd*vdd)'

.end
