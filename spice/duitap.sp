* duitap top

.include ../passives/balun.sp
.include ../passives/interstage.sp
.include ../passives/combiner.sp
.include ../passives/droute.sp
.include drv.sp
.include pa_core.sp
.include dac.sp
.include sensor.sp
.include comp.sp
.include cal_logic.sp

* analog part: RF chain, bias, replica sensor and comparator
.subckt duitap_analog rfin rfout vdd_pa vdd vss iref code0 code1 code2 code3 code4 bias_full bias_plus strobe cmp
Xbalun rfin gin_p gin_n vg_drv vss balun
Xdrv gin_p gin_n dout_p dout_n vg_drv bias_full nref vdd vss drv
Xinter dout_p dout_n vdd ga_p ga_n vg_a gb_p gb_n vg_b vss interstage
Xcore ga_p ga_n gb_p gb_n vg_a vg_b da_p da_n db_p db_n vg ibias rep vdd_pa vss pa_core

* wire estimates: 300 um of TopMetal1 to each cell gate, 300 um of Metal5 from each tap
CWAP ga_p vss 30f
CWAN ga_n vss 30f
CWBP gb_p vss 30f
CWBN gb_n vss 30f
CWTA vg_a vss 20f
CWTB vg_b vss 20f

* wide drain routes: inductance that RC extraction omits
Xroute_ap da_p pa_p droute
Xroute_an da_n pa_n droute
Xroute_bp db_p pb_p droute
Xroute_bn db_n pb_n droute

* wire estimates: 150 um of 10 um TopMetal2 on each drain route
CWRAP pa_p vss 18f
CWRAN pa_n vss 18f
CWRBP pb_p vss 18f
CWRBN pb_n vss 18f
Xcombiner pa_p pa_n pb_p pb_n vdd_pa rfout vss combiner

Xdac code0 code1 code2 code3 code4 bias_full bias_plus iref nref mref ibias vg vdd_pa vdd vss dac
Xsensor rep mref sense sense_ref vdd_pa vdd vss sensor
Xcomp sense sense_ref strobe cmp vdd vss comp
.ends duitap_analog

* the IP: analog part and calibration logic
.subckt duitap rfin rfout vdd_pa vdd vss iref clk rst_n mode0 mode1 done code0 code1 code2 code3 code4
Xanalog rfin rfout vdd_pa vdd vss iref code0 code1 code2 code3 code4 bias_full bias_plus strobe cmp duitap_analog
Xlogic clk rst_n mode0 mode1 cmp code0 code1 code2 code3 code4 bias_full bias_plus strobe done vdd vss cal_logic
.ends duitap
