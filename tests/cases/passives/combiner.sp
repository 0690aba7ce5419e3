Combiner under two in-phase cells

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../../passives/combiner.sp
.include ../../../passives/droute.sp

* cell A as an 86 ohm differential source with its own drain capacitance, 0.61 pF a side
* from an ac run of the whole circuit at tt, and the route's wire estimate
VAP sa_p 0 dc 0 ac 1 0
VAN sa_n 0 dc 0 ac 1 180
RAP sa_p ia_p 43
RAN sa_n ia_n 43
VIAP ia_p da_p 0
VIAN ia_n da_n 0
CAP da_p 0 0.61p
CAN da_n 0 0.61p
XRAP da_p ra_p droute
XRAN da_n ra_n droute
CWAP ra_p 0 15f
CWAN ra_n 0 15f
VPAP ra_p pa_p 0
VPAN ra_n pa_n 0

* cell B, in phase with A
VBP sb_p 0 dc 0 ac 1 0
VBN sb_n 0 dc 0 ac 1 180
RBP sb_p ib_p 43
RBN sb_n ib_n 43
VIBP ib_p db_p 0
VIBN ib_n db_n 0
CBP db_p 0 0.61p
CBN db_n 0 0.61p
XRBP db_p rb_p droute
XRBN db_n rb_n droute
CWBP rb_p 0 15f
CWBN rb_n 0 15f
VPBP rb_p pb_p 0
VPBN rb_n pb_n 0

* combiner into 50 ohm
XDUT pa_p pa_n pb_p pb_n vdd_pa rfout 0 combiner
VPA vdd_pa 0 dc 1.8
RL rfout 0 50

.control
set noaskquit
set numdgt = 10
define pwr(vn, in) 0.5*(real(vn)*real(in) + imag(vn)*imag(in))

* measure at f0
ac lin 1 1.732g 1.732g
let za = (v(da_p) - v(da_n))/((i(viap) - i(vian))/2)
let zb = (v(db_p) - v(db_n))/((i(vibp) - i(vibn))/2)
let pin = pwr(v(pa_p), i(vpap)) + pwr(v(pa_n), i(vpan)) + pwr(v(pb_p), i(vpbp)) + pwr(v(pb_n), i(vpbn))
let pdr = pwr(v(da_p), i(viap)) + pwr(v(da_n), i(vian)) + pwr(v(db_p), i(vibp)) + pwr(v(db_n), i(vibn))
let pout = 0.5*mag(v(rfout))^2/50
let eta = pout/pin
let eta_drain = pout/pdr
let za_re = real(za)
let za_im = imag(za)
let zb_re = real(zb)
let zb_im = imag(zb)
echo "RESULT comb_eta $&eta"
echo "RESULT comb_eta_drain $&eta_drain"
echo "RESULT comb_za_re $&za_re"
echo "RESULT comb_za_im $&za_im"
echo "RESULT comb_zb_re $&zb_re"
echo "RESULT comb_zb_im $&zb_im"

* sweep the tap resistance at three tap positions
foreach a1 0.50 0.48 0.46
  foreach ra 0 0.25 0.5 1 1.5 2
    alterparam comb_a1 = $a1
    alterparam comb_ra = $ra
    reset
    ac lin 1 1.732g 1.732g
    let pin = pwr(v(pa_p), i(vpap)) + pwr(v(pa_n), i(vpan)) + pwr(v(pb_p), i(vpbp)) + pwr(v(pb_n), i(vpbn))
    let eta = 0.5*mag(v(rfout))^2/50/pin
    echo "SWEEP $a1 $ra"
    print eta
  end
end
.endc
.end
