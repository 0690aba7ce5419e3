* duitap power core

* one differential cascode cell
.subckt pcell g_p g_n d_p d_n vcas vss
* 140 fingers of 3 um a side: 4.9 mA at the class-AB bias
XMCS_P m_p g_p vss vss sg13_lv_nmos w=420u l=0.13u ng=140
XMCS_N m_n g_n vss vss sg13_lv_nmos w=420u l=0.13u ng=140
* hv fingers twice as wide, so the lv drain stays above 0.3 V at the current peak
XMCG_P d_p vcas m_p vss sg13_hv_nmos w=840u l=0.45u ng=140
XMCG_N d_n vcas m_n vss sg13_hv_nmos w=840u l=0.45u ng=140
.ends pcell

* cells A and B, replica, bias diode and bias distribution
.subckt pa_core ga_p ga_n gb_p gb_n vg_a vg_b da_p da_n db_p db_n idac rep vdd_pa vss
XA ga_p ga_n da_p da_n vcas vss pcell
XB gb_p gb_n db_p db_n vcas vss pcell

* gate terminations: 400 ohm across each cell's gates damps the gate tank. A lower value
* takes drive power that the driver can only give by swinging its drains past the lv rating.
XRGA ga_p ga_n vss rppd w=4u l=5.9u b=0
XRGB gb_p gb_n vss rppd w=4u l=5.9u b=0

* replica: 50 fingers, 1:5.6 of a cell
* At the sensor's fixed 1.75 mA trip this sets each cell to 490 x IREF.
XMRCS rep_m idac vss vss sg13_lv_nmos w=150u l=0.13u ng=50
XMRCG rep vcas rep_m vss sg13_hv_nmos w=300u l=0.45u ng=50

* bias diode: 6 fingers, so the calibrated code stays near the middle of the DAC
XMD idac idac vss vss sg13_lv_nmos w=18u l=0.13u ng=6

* VG bypass and gate feeds
XCVG idac vss cap_cmim w=40u l=40u
XRISOA idac vg_a vss rppd w=1u l=8u b=0
XRISOB idac vg_b vss rppd w=1u l=8u b=0

* cascode gate: RF ground through the bypass, fed from VDD_PA
* The bypass is sized for the second-harmonic current of all four cascodes, because
* a dip at the current peak takes gate drive from the hv devices.
XRCAS vdd_pa vcas vss rppd w=1u l=8u b=0
* four plates, because the kit caps one MIM at 5625 um2
XCCAS1 vcas vss cap_cmim w=65u l=65u
XCCAS2 vcas vss cap_cmim w=65u l=65u
XCCAS3 vcas vss cap_cmim w=65u l=65u
XCCAS4 vcas vss cap_cmim w=65u l=65u
.ends pa_core
