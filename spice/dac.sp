* duitap bias current DAC

.subckt dac code0 code1 code2 code3 code4 bias_full bias_plus iref nref mref ibias vg vdd_pa vdd vss
* IREF diode pair
* The lower diode (nref) is the gate of the mode copy, the driver's bias and the
* VG driver's sink. The upper one gives the sinks' cascode its gate, so that the
* sinks sit near the diode's own VDS whatever VDD does.
XMNT iref iref nref vss sg13_lv_nmos w=4u l=0.5u ng=1              ; the cascode's density at code 16
XMNI nref nref vss vss sg13_lv_nmos w=8u l=4u ng=4

* mode copy of IREF: 2 um unit fingers at the diode's density, 5 uA each
* Ten fixed, ten on with bias_full and three with bias_plus give 0.5, 0.65, 1.0
* and 1.15 of 100 uA. Every calibration current is taken from mref, so the DAC's
* base and LSB and the sensor's reference and offset all scale with the mode.
XMMA copy nref vss vss sg13_lv_nmos w=20u l=4u ng=10
XMMB copy_full nref vss vss sg13_lv_nmos w=20u l=4u ng=10
XMMC copy_plus nref vss vss sg13_lv_nmos w=6u l=4u ng=3
XMSF copy bias_full copy_full vss sg13_lv_nmos w=8u l=0.13u ng=2
XMSP copy bias_plus copy_plus vss sg13_lv_nmos w=4u l=0.13u ng=1

* cascode at the IREF stack's density, so the sinks sit at the diode's VDS
XMMK mirror_gate iref copy vss sg13_lv_nmos w=20u l=0.5u ng=5

* back down through a cascoded PMOS pair on VDD into the copy's own diode
* The cascodes' gates on mref hold both mirror devices at one VSD in every mode,
* which a plain pair missed by up to 0.3 V, or 3% of copy in the low mode.
XMMP mirror_top mirror_gate vdd vdd sg13_lv_pmos w=160u l=1u ng=20
XMMPC mirror_gate mref mirror_top vdd sg13_lv_pmos w=80u l=0.5u ng=10
XMMO copy_top mirror_gate vdd vdd sg13_lv_pmos w=160u l=1u ng=20
XMMOC mref mref copy_top vdd sg13_lv_pmos w=80u l=0.5u ng=10
XMMD mref mref vss vss sg13_lv_nmos w=40u l=4u ng=20

* base: 26 fingers at the diode's density, 130 uA in the nominal mode
XMNB sink mref vss vss sg13_lv_nmos w=52u l=4u ng=26

* binary sinks: 1, 2, 4, 8 and 16 fingers, 5 uA LSB in the nominal mode
XMN0 s0 mref vss vss sg13_lv_nmos w=2u l=4u ng=1
XMN1 s1 mref vss vss sg13_lv_nmos w=4u l=4u ng=2
XMN2 s2 mref vss vss sg13_lv_nmos w=8u l=4u ng=4
XMN3 s3 mref vss vss sg13_lv_nmos w=16u l=4u ng=8
XMN4 s4 mref vss vss sg13_lv_nmos w=32u l=4u ng=16

* switches, on with the code bit high
* Each is scaled with its bit, so its drop stays near 10 mV at VDD = 1.14 V
* and the switched sinks keep the base's VDS as VDD moves.
XMS0 sink code0 s0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMS1 sink code1 s1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS2 sink code2 s2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XMS3 sink code3 s3 vss sg13_lv_nmos w=8u l=0.13u ng=4
XMS4 sink code4 s4 vss sg13_lv_nmos w=16u l=0.13u ng=8

* cascode of the sinks, and an hv guard above it
* Below about 1.5 V of VDD_PA the bias loop cannot close, so VG runs up and the
* diode then pulls the compare node to VDD_PA for some 100 ns at power-up. The
* guard's gate on VDD_PA keeps the lv cascode's drain near 1.1 V.
XMK guard iref sink vss sg13_lv_nmos w=40u l=0.5u ng=8
XMKG compare vdd_pa guard vss sg13_hv_nmos w=120u l=0.45u ng=24

* bias loop: the diode stack's current against the DAC's on the compare node
* The stack's own PMOS diode puts ibias one VSG below VDD_PA, so the diode's
* cascode keeps its VDS as VDD_PA moves. XMPG runs at the mirror's density,
* which holds compare at ibias and the copy exact.
XMPD ibias ibias vdd_pa vdd_pa sg13_lv_pmos w=128u l=1u ng=16
XMPM compare ibias vdd_pa vdd_pa sg13_lv_pmos w=128u l=1u ng=16

* VG driver: common source against a 10 x IREF sink
* The hv cascode keeps the lv device within 0.9 V at VDD_PA = 1.9 V.
XMPG drive compare vdd_pa vdd_pa sg13_lv_pmos w=128u l=1u ng=16
XMPGC vg vss drive drive sg13_hv_pmos w=40u l=0.45u ng=8
XMVS vg nref vss vss sg13_lv_nmos w=80u l=4u ng=40

* VG clamp for start-up
* Until vcas has come up the diode cannot conduct, and the loop drives VG
* towards VDD_PA. Two stacked diodes hold it near 1 V and pass only leakage,
* which the loop supplies, at the 0.4 to 0.65 V of operation.
XMCL1 vg vg clamp vss sg13_lv_nmos w=4u l=0.5u ng=1
XMCL2 clamp clamp vss vss sg13_lv_nmos w=4u l=0.5u ng=1

* Miller compensation with its zero
* Two plates of 12.7 pF in all put the loop's unity gain near 20 MHz, below the
* poles of the mirror gates and of the cell gates behind R_iso. The 520 ohm
* zero gives 63 to 77 degrees and 11.5 dB of gain margin over the corners.
XCM1 vg miller cap_cmim w=65u l=65u
XCM2 vg miller cap_cmim w=65u l=65u
XRZ miller compare vss rppd w=2u l=4u b=0

* wire load estimates on the runs to the core
Cwire_ibias ibias vss 30f
Cwire_vg vg vss 30f
Cwire_mref mref vss 30f
.ends dac
