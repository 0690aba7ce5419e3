* Interstage transformer

.include xfmr.sp

* windings
.param inter_l1 = 0.5n     $ steps the gate swing up by about 2.5, so the driver swings less
.param inter_l2 = 4.0n     $ resonates the gates a little below f0, where they come into tune as their capacitance falls under drive
.param inter_k = 0.7
.param inter_kab = 0.5    $ both secondaries wound around the primary
.param inter_kh = 0.7
.param inter_q = 10
.param inter_a1 = 0.5
.param inter_ra = 0.25    $ tap line to vdd

* parasitics of TopMetal2 windings, a 10 um by 0.3 mm primary and 5 um by 3.5 mm secondaries
.param inter_cox1 = 6f
.param inter_cox2 = 35f
.param inter_cp = 15f
.param inter_rsub = 800
.param inter_csub = 10f

* tuning capacitor
.param inter_cd_w = 58u
.param inter_cd_l = 58u

* The gate side has no tuning capacitor because any added capacitance there
* stores energy that the gates never take, so it only costs efficiency.
.subckt interstage in_p in_n vdd ga_p ga_n vg_a gb_p gb_n vg_b vss

* transformer
X1 in_p in_n vdd ga_p ga_n vg_a gb_p gb_n vg_b vss xfmr3 l1={inter_l1} l2={inter_l2}
+ k={inter_k} kab={inter_kab} kh={inter_kh} a1={inter_a1} ra={inter_ra} q={inter_q}
+ cox1={inter_cox1} cox2={inter_cox2} cp={inter_cp} rsub={inter_rsub} csub={inter_csub}

* drain tuning
XCD in_p in_n cap_cmim w={inter_cd_w} l={inter_cd_l}

* Bypass each secondary's tap, so that the second harmonic of the gate current
* has a return and does not flatten the gate swing at its peak.
XCTA vg_a vss cap_cmim w=60u l=60u
XCTB vg_b vss cap_cmim w=60u l=60u
.ends interstage
