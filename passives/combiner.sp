* Series-combining output transformer

.include xfmr.sp

* windings
.param comb_l1 = 4.0n     $ differential primary, sets about 85 ohm at the drains
.param comb_l2 = 3.0n     $ each secondary
.param comb_k = 0.75
.param comb_kh = 0.7      $ halves of a three-turn winding
.param comb_q = 10
.param comb_a1 = 0.5
.param comb_ra = 0.25     $ tap line to vdd_pa

* parasitics of interleaved TopMetal2 windings, 10 um wide, 3 mm (primary) and 2.2 mm long
.param comb_cox1 = 60f    $ about 4 aF/um2 over the track, half at each end
.param comb_cox2 = 45f
.param comb_cp = 40f
.param comb_rsub = 800
.param comb_csub = 10f

* tuning capacitors. The drain capacitor leaves each load about 10 ohm capacitive, since at
* resonance the lv drain overshoots its rating at ff_cold as the cascode leaves triode. It
* allows for the cells' own 0.61 pF a side, which includes the neutralization caps.
.param comb_cd_w = 28.5u
.param comb_cd_l = 28.5u
.param comb_cs_w = 31.6u  $ 1.50 pF, series-tunes the secondary loop to 25 ohm per secondary
.param comb_cs_l = 31.6u

.subckt combiner da_p da_n db_p db_n vdd_pa rfout vss

* cell A transformer
XA da_p da_n vdd_pa rfout mid_a tap_a vss xfmr l1={comb_l1} l2={comb_l2} k={comb_k}
+ kh={comb_kh} a1={comb_a1} ra={comb_ra} q={comb_q} cox1={comb_cox1} cox2={comb_cox2}
+ cp={comb_cp} rsub={comb_rsub} csub={comb_csub}

* cell B transformer
XB db_p db_n vdd_pa mid_b vss tap_b vss xfmr l1={comb_l1} l2={comb_l2} k={comb_k}
+ kh={comb_kh} a1={comb_a1} ra={comb_ra} q={comb_q} cox1={comb_cox1} cox2={comb_cox2}
+ cp={comb_cp} rsub={comb_rsub} csub={comb_csub}

* drain tuning
XCA da_p da_n cap_cmim w={comb_cd_w} l={comb_cd_l}
XCB db_p db_n cap_cmim w={comb_cd_w} l={comb_cd_l}

* The loop capacitor sits between the two secondaries rather than at vss, which
* keeps the reactance the two cells see nearly equal.
XCS mid_a mid_b cap_cmim w={comb_cs_w} l={comb_cs_l}
.ends combiner
