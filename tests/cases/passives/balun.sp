Input balun into the driver gates

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../../passives/balun.sp

* 50 ohm source
VS src 0 dc 0 ac 1
RS src in 50
VI in rfin 0

* balun and gate bias
XDUT rfin out_p out_n vg_drv 0 balun
VG vg_drv 0 dc 0.55

* driver input at its bias, from an ac run of the whole circuit at tt: 112 ohm across
* the gates (its 100 ohm termination and the devices' own input conductance) and
* 0.455 pF from each gate, with the feed wires
RGP out_p xg_p 0.001
RGN out_n xg_n 0.001
RIN xg_p xg_n 112
CGP xg_p 0 0.455p
CGN xg_n 0 0.455p

.control
set noaskquit
set numdgt = 10
define pwr(vn, in) 0.5*(real(vn)*real(in) + imag(vn)*imag(in))

* measure at f0
ac lin 1 1.732g 1.732g
let zin = v(rfin)/i(vi)
let s11 = 20*log10(mag((zin - 50)/(zin + 50)))
let pg = 0.5*mag(v(xg_p) - v(xg_n))^2/109
let eta = pg/pwr(v(rfin), i(vi))
let gain_v = mag(v(xg_p) - v(xg_n))/0.5
let amp_err = 20*log10(mag(v(xg_p))/mag(v(xg_n)))
let phase_err = 180/pi*ph(-v(xg_p)/v(xg_n))
let zin_re = real(zin)
let zin_im = imag(zin)
echo "RESULT bal_s11 $&s11"
echo "RESULT bal_eta $&eta"
echo "RESULT bal_zin_re $&zin_re"
echo "RESULT bal_zin_im $&zin_im"
echo "RESULT bal_gain_v $&gain_v"
echo "RESULT bal_amp_err $&amp_err"
echo "RESULT bal_phase_err $&phase_err"
.endc
.end
