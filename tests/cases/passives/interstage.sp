Interstage between the driver and both cells

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../../passives/interstage.sp

* driver as a 39 ohm differential source with its own drain capacitance
VDP s_p 0 dc 0 ac 1 0
VDN s_n 0 dc 0 ac 1 180
RDP s_p i_p 19.5
RDN s_n i_n 19.5
VIP i_p d_p 0
VIN i_n d_n 0
CDP d_p 0 0.1p
CDN d_n 0 0.1p
VPP d_p p_p 0
VPN d_n p_n 0

* interstage and bias
XDUT p_p p_n vdd ga_p ga_n vg_a gb_p gb_n vg_b 0 interstage
VDD vdd 0 dc 1.2
VGA vg_a 0 dc 0.5
VGB vg_b 0 dc 0.5

* cell gates, 0.675 pF behind 5.3 ohm on every side, and the 200 ohm terminations
RTA ga_p ga_n 200
RTB gb_p gb_n 200
RGAP ga_p xa_p 5.3
CGAP xa_p 0 0.675p
RGAN ga_n xa_n 5.3
CGAN xa_n 0 0.675p
RGBP gb_p xb_p 5.3
CGBP xb_p 0 0.675p
RGBN gb_n xb_n 5.3
CGBN xb_n 0 0.675p

.control
set noaskquit
set numdgt = 10
define pwr(vn, in) 0.5*(real(vn)*real(in) + imag(vn)*imag(in))

* measure at f0
ac lin 1 1.732g 1.732g
let zd = (v(d_p) - v(d_n))/((i(vip) - i(vin))/2)
let pin = pwr(v(p_p), i(vpp)) + pwr(v(p_n), i(vpn))
let pga = 0.5*(mag(v(ga_p) - v(xa_p))^2 + mag(v(ga_n) - v(xa_n))^2)/5.3 + 0.5*mag(v(ga_p) - v(ga_n))^2/200
let pgb = 0.5*(mag(v(gb_p) - v(xb_p))^2 + mag(v(gb_n) - v(xb_n))^2)/5.3 + 0.5*mag(v(gb_p) - v(gb_n))^2/200
let eta = (pga + pgb)/pin
let eta_a = pga/pin
let eta_b = pgb/pin
let zd_re = real(zd)
let zd_im = imag(zd)
let gain_v = mag(v(xa_p) - v(xa_n))/mag(v(d_p) - v(d_n))
echo "RESULT inter_eta $&eta"
echo "RESULT inter_eta_a $&eta_a"
echo "RESULT inter_eta_b $&eta_b"
echo "RESULT inter_zd_re $&zd_re"
echo "RESULT inter_zd_im $&zd_im"
echo "RESULT inter_gain_v $&gain_v"
.endc
.end
