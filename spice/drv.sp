* duitap driver

.subckt drv gin_p gin_n dout_p dout_n vg_drv bias_full iref vdd vss
* common-source pair: 120 fingers of 2 um a side, 19 mA each at the mirrored bias
XM1 dout_p gate_p vss vss sg13_lv_nmos w=240u l=0.13u ng=120
XM2 dout_n gate_n vss vss sg13_lv_nmos w=240u l=0.13u ng=120

* series gate resistors, about 18 ohm: with the split termination they damp the common mode
XRGP gin_p gate_p vss rppd w=8u l=0.3u b=0
XRGN gin_n gate_n vss rppd w=8u l=0.3u b=0

* input termination: 50 ohm from each gate to the bypassed bias, 100 ohm for the balun
* Split to the bias node so that it also damps the common mode, which rang at 12 GHz.
XRINP gin_p vg_drv vss rppd w=4u l=0.6u b=0
XRINN gin_n vg_drv vss rppd w=4u l=0.6u b=0

* bias diode: one finger of the pair, 1/120 of a side
XMD vg_drv vg_drv vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* 8 x IREF into the diode through a PMOS mirror, half of it off in the low modes
XMNB pbias iref vss vss sg13_lv_nmos w=32u l=4u ng=16
XMNH half iref vss vss sg13_lv_nmos w=32u l=4u ng=16
XMSH pbias bias_full half vss sg13_lv_nmos w=4u l=0.13u ng=1
XMPB pbias pbias vdd vdd sg13_lv_pmos w=24u l=1u ng=12
XMPO vg_drv pbias vdd vdd sg13_lv_pmos w=24u l=1u ng=12

* gate bias bypass
XCB vg_drv vss cap_cmim w=30u l=30u

* wire estimates: 150 um of TopMetal1 from the balun, 150 um of TopMetal2 to the interstage
CWGP gin_p vss 15f
CWGN gin_n vss 15f
CWDP dout_p vss 15f
CWDN dout_n vss 15f
.ends drv
