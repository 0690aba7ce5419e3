duitap sensor trip point against the cell target

.include ../spice/dac.sp
.include ../spice/sensor.sp

.param iref_bench=20u
.param itarget={490*iref_bench*(0.5 + 0.5*(1 - floor(mode/2)) + 0.15*(mode - 2*floor(mode/2)))/4}

* IREF diode pair and mode copy in the DAC, code 16, its bias loop held open at the stack's level
.param mode=0
Xdac 0 0 0 0 code4 bias_full bias_plus iref nref mref ibias vg vdd_pa vdd 0 dac
Vcode code4 0 {vdd}
Vbias_full bias_full 0 {vdd*(1 - floor(mode/2))}
Vbias_plus bias_plus 0 {vdd*(mode - 2*floor(mode/2))}
Vibias ibias 0 {vdd_pa - 0.55}

* sensor, with the replica current swept into rep
Xsensor rep mref sense sense_ref vdd_pa vdd 0 sensor
Vmeter rep rep_in 0
Ireplica rep_in 0 {itarget}

* supplies and reference
Vpa vdd_pa 0 {vdd_pa}
Vdd vdd 0 {vdd}
Iref 0 iref {iref_bench}
Riref iref 0 5meg

.dc Ireplica {0.9*itarget} {1.1*itarget} {0.0005*itarget}
.meas dc itrip find i(vmeter) when v(sense)=v(sense_ref)
.meas dc trip_offset_pct param='100*(itrip/itarget - 1)'
.meas dc rep_at_trip find v(rep) when v(sense)=v(sense_ref)
.meas dc rep_headroom_v param='vdd_pa - rep_at_trip'
.end
