Interstage between the driver and both cells

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../../passives/interstage.sp

* driver as a current source; its own output admittance is added by the test
IDP 0 d_p dc 0 ac 1 0
IDN 0 d_n dc 0 ac 1 180
VPP d_p p_p 0
VPN d_n p_n 0

* interstage and bias
XDUT p_p p_n vdd ga_p ga_n vg_a gb_p gb_n vg_b 0 interstage
VDD vdd 0 dc 1.2
VGA vg_a 0 dc 0.5
VGB vg_b 0 dc 0.5

* cell gates at their bias with the driven cascode gates and the feed wires, from an
* ac run of the whole circuit at tt: 484 ohm across the gates and 2.03 pF from each
RTA ga_p ga_n 484
RTB gb_p gb_n 484
CGAP ga_p 0 2.03p
CGAN ga_n 0 2.03p
CGBP gb_p 0 2.03p
CGBN gb_n 0 2.03p

.control
set noaskquit
set numdgt = 10
define pwr(vn, in) 0.5*(real(vn)*real(in) + imag(vn)*imag(in))

* measure at f0
ac lin 1 1.732g 1.732g
let zd = (v(d_p) - v(d_n))/((i(vpp) - i(vpn))/2)
let pin = pwr(v(p_p), i(vpp)) + pwr(v(p_n), i(vpn))
let pga = 0.5*mag(v(ga_p) - v(ga_n))^2/484
let pgb = 0.5*mag(v(gb_p) - v(gb_n))^2/484
let eta = (pga + pgb)/pin
let eta_a = pga/pin
let eta_b = pgb/pin
let zd_re = real(zd)
let zd_im = imag(zd)
let gain_v = mag(v(ga_p) - v(ga_n))/mag(v(d_p) - v(d_n))
echo "RESULT inter_eta $&eta"
echo "RESULT inter_eta_a $&eta_a"
echo "RESULT inter_eta_b $&eta_b"
echo "RESULT inter_zd_re $&zd_re"
echo "RESULT inter_zd_im $&zd_im"
echo "RESULT inter_gain_v $&gain_v"
.endc
.end
