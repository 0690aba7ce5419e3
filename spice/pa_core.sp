* duitap power core

* one differential cascode cell
.subckt pcell g_p g_n d_p d_n vcas vss
* 140 fingers of 3 um a side: 4.9 mA at the class-AB bias
* One device for each drawn 35-finger unit, because the kit draws one length
* offset (2 nm sigma) per device and 2 nm moves a unit's current 2.4%.
XMCS_P1 m_p g_p vss vss sg13_lv_nmos w=105u l=0.13u ng=35
XMCS_P2 m_p g_p vss vss sg13_lv_nmos w=105u l=0.13u ng=35
XMCS_P3 m_p g_p vss vss sg13_lv_nmos w=105u l=0.13u ng=35
XMCS_P4 m_p g_p vss vss sg13_lv_nmos w=105u l=0.13u ng=35
XMCS_N1 m_n g_n vss vss sg13_lv_nmos w=105u l=0.13u ng=35
XMCS_N2 m_n g_n vss vss sg13_lv_nmos w=105u l=0.13u ng=35
XMCS_N3 m_n g_n vss vss sg13_lv_nmos w=105u l=0.13u ng=35
XMCS_N4 m_n g_n vss vss sg13_lv_nmos w=105u l=0.13u ng=35

* hv fingers twice as wide, one device for each drawn 35-finger unit, each unit's
* gate plate fed from its side's gate bus through its own series resistor
XMCG_P1 d_p cgu_p1 m_p vss sg13_hv_nmos w=210u l=0.45u ng=35
XMCG_P2 d_p cgu_p2 m_p vss sg13_hv_nmos w=210u l=0.45u ng=35
XMCG_P3 d_p cgu_p3 m_p vss sg13_hv_nmos w=210u l=0.45u ng=35
XMCG_P4 d_p cgu_p4 m_p vss sg13_hv_nmos w=210u l=0.45u ng=35
XMCG_N1 d_n cgu_n1 m_n vss sg13_hv_nmos w=210u l=0.45u ng=35
XMCG_N2 d_n cgu_n2 m_n vss sg13_hv_nmos w=210u l=0.45u ng=35
XMCG_N3 d_n cgu_n3 m_n vss sg13_hv_nmos w=210u l=0.45u ng=35
XMCG_N4 d_n cgu_n4 m_n vss sg13_hv_nmos w=210u l=0.45u ng=35

* cascode gate resistors: 200 ohm on each of a unit's two stubs, 25 ohm a side
* A common-gate device whose gate sees the coupling and neutralization MIMs turns
* the drain's resistance negative near the carrier; the resistors damp that gate
* network, so that K holds on the extractor's netlist of one device a finger, where
* the kit's per-device gate resistance all but vanishes. More resistance takes
* drive from the cascodes and costs P1dB at ss_hot.
XRG_P1 cg_p cgu_p1 vss rppd w=1u l=0.5u b=0 m=2
XRG_P2 cg_p cgu_p2 vss rppd w=1u l=0.5u b=0 m=2
XRG_P3 cg_p cgu_p3 vss rppd w=1u l=0.5u b=0 m=2
XRG_P4 cg_p cgu_p4 vss rppd w=1u l=0.5u b=0 m=2
XRG_N1 cg_n cgu_n1 vss rppd w=1u l=0.5u b=0 m=2
XRG_N2 cg_n cgu_n2 vss rppd w=1u l=0.5u b=0 m=2
XRG_N3 cg_n cgu_n3 vss rppd w=1u l=0.5u b=0 m=2
XRG_N4 cg_n cgu_n4 vss rppd w=1u l=0.5u b=0 m=2

* driven cascode gates
* Each hv gate follows its own side's lv gate through the coupling MIM, so it
* rises at the current peak, where the drain is lowest, and falls while the lv
* device is off, which keeps the lv drain low at ff_cold. The plate trades P1dB
* at ff_cold against ss_hot: 16.04 and 16.61 dBm at 45 um, 16.56 and 16.53 at
* 42 um, 16.93 and 16.43 at 40 um (pa bench, scratch copies of the extraction
* with 12.5 um neutralization plates).
XCC_P g_p cg_p cap_cmim w=42u l=42u
XCC_N g_n cg_n cap_cmim w=42u l=42u
XRC_P vcas cg_p vss rppd w=1u l=20u b=0
XRC_N vcas cg_n vss rppd w=1u l=20u b=0

* neutralization from the other side's drain
* Centred on a log scale in the window of the extracted core at 490 x IREF with
* the gate resistors above. The high mode has the least K, and it stays above 1
* from 0.80 to 1.25 of this area: with 20% less K is 1.2 at ff_cold, with 28% more
* -2.5 at ss_cold (sp bench, scratch copies of the extraction). Without it the
* drains show negative resistance near 1.55 GHz.
XCN_P d_n cg_p cap_cmim w=12.1u l=12.1u
XCN_N d_p cg_n cap_cmim w=12.1u l=12.1u
.ends pcell

* cells A and B, replica, bias diode and bias distribution
.subckt pa_core ga_p ga_n gb_p gb_n vg_a vg_b da_p da_n db_p db_n vg ibias rep vdd_pa vss
XA ga_p ga_n da_p da_n vcas vss pcell
XB gb_p gb_n db_p db_n vcas vss pcell

* The driven cascodes load each gate with about 4 mS, as the 400 ohm terminations
* did, so the gates carry no termination of their own.

* replica: 70 fingers, 1:4 of a cell, drawn as four lv devices in two units
* With one device its length offset alone set the calibrated cells 2.5% off at
* 1 sigma. Four devices, as many as a cell side has, average it as a side does.
XMRCS1 rep_m vg vss vss sg13_lv_nmos w=54u l=0.13u ng=18
XMRCS2 rep_m vg vss vss sg13_lv_nmos w=51u l=0.13u ng=17
XMRCS3 rep_m vg vss vss sg13_lv_nmos w=51u l=0.13u ng=17
XMRCS4 rep_m vg vss vss sg13_lv_nmos w=54u l=0.13u ng=18
XMRCG1 rep vcas rep_m vss sg13_hv_nmos w=210u l=0.45u ng=35
XMRCG2 rep vcas rep_m vss sg13_hv_nmos w=210u l=0.45u ng=35

* bias diode: 6 fingers under a cascode of the cells' own density
* Its lv drain then sits where the cells' and the replica's do, one hv VGS
* below vcas, so the ratio holds over temperature and VDD_PA. The DAC's
* driver closes the loop from ibias back to vg.
XMD dm vg vss vss sg13_lv_nmos w=18u l=0.13u ng=6
XMDC ibias vcas dm vss sg13_hv_nmos w=36u l=0.45u ng=6

* VG bypass and gate feeds
XCVG vg vss cap_cmim w=40u l=40u
XRISOA vg vg_a vss rppd w=1u l=8u b=0
XRISOB vg vg_b vss rppd w=1u l=8u b=0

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
