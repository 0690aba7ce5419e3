* duitap replica current sensor

.subckt sensor rep iref sense sense_ref vdd_pa vdd vss
* replica mirror input: 72 fingers, gate level-shifted so rep sits about 0.25 V under VDD_PA
XMP1 rep pg vdd_pa vdd_pa sg13_hv_pmos w=720u l=1u ng=72
* output: 4 fingers, 1/18 of the replica against 5 x IREF, so the compare trips half an LSB above 700 x IREF
XMP2 mirror pg vdd_pa vdd_pa sg13_hv_pmos w=40u l=1u ng=4
* wide cascode on the gate line holds the output drain near rep, so both mirror halves see one VSD
XMC2 fold pg mirror vdd_pa sg13_hv_pmos w=160u l=0.45u ng=4

* level shifter: hv source follower from rep to the mirror gate
XMF vdd_pa rep pg vss sg13_hv_nmos w=20u l=0.45u ng=2
XMFC pg vdd follow vss sg13_hv_nmos w=4u l=0.45u ng=1
* long IREF mirrors: DIBL at L = 1 um moved the copies by up to 14% at ff_cold
XMFS follow iref vss vss sg13_lv_nmos w=8u l=4u ng=4

* fold into the VDD domain
XMN1 fold fold vss vss sg13_lv_nmos w=24u l=2u ng=12
XMN2 sense fold vss vss sg13_lv_nmos w=24u l=2u ng=12

* reference: 5 x IREF from a PMOS on VDD, wide so its VSD at the trip point matches the diode
XMNR refd iref vss vss sg13_lv_nmos w=40u l=4u ng=20
XMRD refd refd vdd vdd sg13_lv_pmos w=60u l=2u ng=30
XMRO sense refd vdd vdd sg13_lv_pmos w=60u l=2u ng=30

* comparator reference at mid supply
XRR1 vdd sense_ref vss rppd w=0.5u l=96u b=0
XRR2 sense_ref vss vss rppd w=0.5u l=96u b=0

* wire load estimate on the compare node
Cwire sense vss 20f
.ends sensor
