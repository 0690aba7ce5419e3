* duitap bias current DAC

.subckt dac code0 code1 code2 code3 code4 iref idac vdd vss
* IREF diode: also the gate of every IREF mirror in the sensor
XMNI iref iref vss vss sg13_lv_nmos w=8u l=4u ng=4
XMNM pref iref vss vss sg13_lv_nmos w=8u l=4u ng=4

* PMOS reference: 8 fingers carry IREF, 2.5 uA a finger
XMPR pref pref vdd vdd sg13_lv_pmos w=16u l=1u ng=8

* base: 40 fingers, 100 uA
* This puts the 6-finger bias diode at code 13 at tt, 21 at ss_cold and 9 at
* ff_cold. Its mismatch against the replica moves the code by up to 6 either way.
XMPB idac pref vdd vdd sg13_lv_pmos w=80u l=1u ng=40

* binary sources: 2, 4, 8, 16 and 32 fingers, 5 uA LSB
XMP0 s0 pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMP1 s1 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMP2 s2 pref vdd vdd sg13_lv_pmos w=16u l=1u ng=8
XMP3 s3 pref vdd vdd sg13_lv_pmos w=32u l=1u ng=16
XMP4 s4 pref vdd vdd sg13_lv_pmos w=64u l=1u ng=32

* switches, on with the code bit high
XMS0 idac nb0 s0 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMS1 idac nb1 s1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMS2 idac nb2 s2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMS3 idac nb3 s3 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMS4 idac nb4 s4 vdd sg13_lv_pmos w=16u l=0.13u ng=8

* code inverters
XMI0P nb0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI0N nb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI1P nb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI1N nb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2P nb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI2N nb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI3P nb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI3N nb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI4P nb4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI4N nb4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire load estimate on the output run to the bias diode
Cwire idac vss 30f
.ends dac
