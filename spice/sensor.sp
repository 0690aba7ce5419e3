* duitap replica current sensor

.subckt sensor rep iref sense sense_ref vdd_pa vdd vss
* iref is the DAC's mode-scaled copy of IREF (mref), so every current below
* that is given as a multiple of IREF scales with the mode.
* mirror the replica current, 255 fingers in and 10 out
* The ratio of 25.5, less the 2.5 x IREF that the cascode reference draws from
* rep, puts the trip about half an LSB above 490 x IREF / 4. L = 2 um halves the
* kit's 3 nm length mismatch, which at 1 um moved the trip by 0.5% sigma. At 204
* and 8 fingers the high mode's 1.15 x left the replica 0.3 V below VDD_PA.
XMP1 rep pg vdd_pa vdd_pa sg13_hv_pmos w=2550u l=2u ng=255
XMP2 mirror pg vdd_pa vdd_pa sg13_hv_pmos w=100u l=2u ng=10

* hold the output at the input's VSD
* The follower's VGS exceeds the PMOS threshold, so XMP1 runs near or in triode
* and the copy is exact only at equal VSD. XMC3 sets the cascode gate one VSG
* below rep at XMC2's current density, so mirror follows rep. Each cascode has
* its own well.
XMC2 fold cascode mirror mirror sg13_hv_pmos w=80u l=1u ng=8       ; 5 x IREF, 12.5 uA a finger
XMC3 cascode cascode rep rep sg13_hv_pmos w=40u l=1u ng=4          ; 2.5 x IREF, same density

* sink the cascode reference, 2.5 x IREF
* A cascode holds the sink's drain at the IREF diode's voltage, because DIBL at
* the cascode node moved this current, and XMC3's VSG with it, by up to 7%.
XMKS sink iref vss vss sg13_lv_nmos w=20u l=4u ng=10
XMK cascode sink_gate sink vss sg13_lv_nmos w=20u l=1u ng=10

* bias the sink cascode from two mirror fingers through a diode pair
XMP3 bias pg vdd_pa vdd_pa sg13_hv_pmos w=20u l=2u ng=2
XMC4 sink_gate cascode bias bias sg13_hv_pmos w=20u l=1u ng=2      ; XMP3 at the mirror's VSD
XMKD sink_gate sink_gate sink_diode vss sg13_lv_nmos w=10u l=1u ng=5   ; XMK's density
XMKB sink_diode sink_diode vss vss sg13_lv_nmos w=10u l=4u ng=5        ; the IREF diode's density

* level-shift rep onto the mirror gate
XMF vdd_pa rep pg vss sg13_hv_nmos w=20u l=0.45u ng=2
XMFC pg vdd follow vss sg13_hv_nmos w=4u l=0.45u ng=1
XMFS follow iref vss vss sg13_lv_nmos w=20u l=4u ng=10           ; 2.5 x IREF keeps rep within 0.3 V at fs

* fold into the VDD domain at the IREF diode's density
XMN1 fold fold vss vss sg13_lv_nmos w=40u l=4u ng=20
XMN2 sense fold vss vss sg13_lv_nmos w=40u l=4u ng=20

* source 5 x IREF against the fold
* The comparator's reference is the PMOS diode itself. At the trip every output
* then sits at its partner's drain voltage, so the lv NMOS errors of the fold and
* the reference cancel and the PMOS copy is exact at any skew.
XMNR sense_ref iref vss vss sg13_lv_nmos w=40u l=4u ng=20
XMRD sense_ref sense_ref vdd vdd sg13_lv_pmos w=120u l=4u ng=30    ; 480 um2, 0.13% sigma
XMRO sense sense_ref vdd vdd sg13_lv_pmos w=120u l=4u ng=30

* wire load estimate on the compare node
Cwire sense vss 20f
.ends sensor
