duitap power core: cell quiescent current against four times the replica's

.include ../spice/pa_core.sp

* device under test
Xcore ga_p ga_n gb_p gb_n vg_a vg_b da_p da_n db_p db_n vg ibias rep vdd_pa 0 pa_core

* supply and bias current into the cascoded diode, metered
Vpa vdd_pa 0 {vdd_pa}
Ibias 0 ibias_in 200u
Vmeter_bias ibias_in ibias 0

* the gate bias loop as a level shift from the stack's drain to VG, as the DAC's driver closes it
Eshift vg shift ibias 0 1
Vshift shift 0 -0.6

* gate feeds from VG through half an interstage secondary each (2.5 ohm at DC)
Rfeed_ap vg_a ga_p 2.5
Rfeed_an vg_a ga_n 2.5
Rfeed_bp vg_b gb_p 2.5
Rfeed_bn vg_b gb_n 2.5

* drains at VDD_PA through the combiner taps, metered
Vmeter_ap vdd_pa da_p 0
Vmeter_an vdd_pa da_n 0
Vmeter_bp vdd_pa db_p 0
Vmeter_bn vdd_pa db_n 0

* replica drain held where the sensor's level shifter holds it (0.17 to 0.20 V below VDD_PA)
Vrep rep 0 {vdd_pa - 0.19}

* Find the bias that puts the replica on the SAR's target (490 x IREF / 4)
* by a few operating points.
* The replica follows the diode almost linearly, so each round rescales the bias.
* A DC sweep of the extracted core was 40 times slower at ss_hot.
.control
let target = 2.45m
let bias = 200u
let round = 0
while round < 4
  alter Ibias dc = bias
  op
  let bias = bias * target / -i(vrep)
  let round = round + 1
end

* cell currents against four times the replica's
let replica = -i(vrep)
let cell_a = i(vmeter_ap) + i(vmeter_an)
let cell_b = i(vmeter_bp) + i(vmeter_bn)
let match_a = 100 * (cell_a / (4 * replica) - 1)
let match_b = 100 * (cell_b / (4 * replica) - 1)
let worst = abs(match_a)
if abs(match_b) > worst
  let worst = abs(match_b)
end
let ibias_ua = i(vmeter_bias) * 1e6
let replica_ma = replica * 1000
let cell_a_ma = cell_a * 1000
let cell_b_ma = cell_b * 1000
echo "ibias_ua = $&ibias_ua"
echo "replica_ma = $&replica_ma"
echo "cell_a_ma = $&cell_a_ma"
echo "cell_b_ma = $&cell_b_ma"
echo "match_a_pct = $&match_a"
echo "match_b_pct = $&match_b"
echo "match_err_pct = $&worst"
quit
.endc
.end
