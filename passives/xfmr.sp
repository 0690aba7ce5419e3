* Pi-network transformers

* Model after the MEng thesis on a one-watt CMOS RF power amplifier for 4G LTE
* with a series-combining transformer, section 2.3.3 (Fig. 2.12), with the
* primary split at its tap into a1 and 1 - a1 as in section 4.2 (Fig. 4.3).
* The series R gives every winding the quality factor q at f0.

* Each winding is two halves coupled by kh, and a pair of halves on different
* windings couples by k (same side) or k*kh (opposite sides). The coupling matrix
* is then the Kronecker product [1 k; k 1] x [1 kh; kh 1], which is positive
* definite for k, kh < 1, and whole windings couple by exactly k at any kh.
* Setting kh = 0 gives the uncoupled halves of Fig. 4.3.

* two windings, taps on both
.subckt xfmr pp pn pt sp sn st vss
+ l1=1n l2=1n k=0.7 kh=0.7 a1=0.5 a3=0.5 ra=0.25 q=10 f0=1.732g
+ cox1=10f cox2=10f cp=10f rsub=800 csub=10f

* sections that keep l1 and l2 end to end
.param lp = {l1/(1 + 2*kh*sqrt(a1*(1 - a1)))}
.param ls = {l2/(1 + 2*kh*sqrt(a3*(1 - a3)))}
.param r1 = {6.283185307*f0*l1/q}
.param r2 = {6.283185307*f0*l2/q}

* primary halves and tap
Rp1 pp p1 {a1*r1}
Lp1 p1 ptap {a1*lp}
Lp2 ptap p2 {(1 - a1)*lp}
Rp2 p2 pn {(1 - a1)*r1}
Rtap ptap pt {max(ra, 1u)}

* secondary halves
Rs1 sp s1 {a3*r2}
Ls1 s1 st {a3*ls}
Ls2 st s2 {(1 - a3)*ls}
Rs2 s2 sn {(1 - a3)*r2}

* magnetic coupling
Kp Lp1 Lp2 {kh}
Ks Ls1 Ls2 {kh}
K11 Lp1 Ls1 {k}
K22 Lp2 Ls2 {k}
K12 Lp1 Ls2 {k*kh}
K21 Lp2 Ls1 {k*kh}

* inter-winding capacitance
Cp1 pp sp {cp}
Cp2 pn sn {cp}

* oxide and substrate
Cox1 pp b1 {cox1}
Cox2 pn b2 {cox1}
Cox3 sp b3 {cox2}
Cox4 sn b4 {cox2}
Rsub1 b1 vss {rsub}
Csub1 b1 vss {csub}
Rsub2 b2 vss {rsub}
Csub2 b2 vss {csub}
Rsub3 b3 vss {rsub}
Csub3 b3 vss {csub}
Rsub4 b4 vss {rsub}
Csub4 b4 vss {csub}
.ends xfmr

* one primary, two secondaries (a and b), taps on all three
.subckt xfmr3 pp pn pt ap an at bp bn bt vss
+ l1=1n l2=1n k=0.7 kab=0.5 kh=0.7 a1=0.5 ra=0.25 q=10 f0=1.732g
+ cox1=10f cox2=10f cp=10f rsub=800 csub=10f

* sections that keep l1 and l2 end to end
.param lp = {l1/(1 + 2*kh*sqrt(a1*(1 - a1)))}
.param ls = {l2/(1 + kh)}
.param r1 = {6.283185307*f0*l1/q}
.param r2 = {6.283185307*f0*l2/q}

* primary halves and tap
Rp1 pp p1 {a1*r1}
Lp1 p1 ptap {a1*lp}
Lp2 ptap p2 {(1 - a1)*lp}
Rp2 p2 pn {(1 - a1)*r1}
Rtap ptap pt {max(ra, 1u)}

* secondary a halves
Ra1 ap na1 {r2/2}
La1 na1 at {ls/2}
La2 at na2 {ls/2}
Ra2 na2 an {r2/2}

* secondary b halves
Rb1 bp nb1 {r2/2}
Lb1 nb1 bt {ls/2}
Lb2 bt nb2 {ls/2}
Rb2 nb2 bn {r2/2}

* Same Kronecker form with the winding matrix [1 k k; k 1 kab; k kab 1], which
* is positive definite for 2*k^2 - 1 < kab < 1.
Kp Lp1 Lp2 {kh}
Ka La1 La2 {kh}
Kb Lb1 Lb2 {kh}
Kpa11 Lp1 La1 {k}
Kpa22 Lp2 La2 {k}
Kpa12 Lp1 La2 {k*kh}
Kpa21 Lp2 La1 {k*kh}
Kpb11 Lp1 Lb1 {k}
Kpb22 Lp2 Lb2 {k}
Kpb12 Lp1 Lb2 {k*kh}
Kpb21 Lp2 Lb1 {k*kh}
Kab11 La1 Lb1 {kab}
Kab22 La2 Lb2 {kab}
Kab12 La1 Lb2 {kab*kh}
Kab21 La2 Lb1 {kab*kh}

* inter-winding capacitance
Cpa1 pp ap {cp}
Cpa2 pn an {cp}
Cpb1 pp bp {cp}
Cpb2 pn bn {cp}

* oxide and substrate
Cox1 pp x1 {cox1}
Cox2 pn x2 {cox1}
Cox3 ap x3 {cox2}
Cox4 an x4 {cox2}
Cox5 bp x5 {cox2}
Cox6 bn x6 {cox2}
Rsub1 x1 vss {rsub}
Csub1 x1 vss {csub}
Rsub2 x2 vss {rsub}
Csub2 x2 vss {csub}
Rsub3 x3 vss {rsub}
Csub3 x3 vss {csub}
Rsub4 x4 vss {rsub}
Csub4 x4 vss {csub}
Rsub5 x5 vss {rsub}
Csub5 x5 vss {csub}
Rsub6 x6 vss {rsub}
Csub6 x6 vss {csub}
.ends xfmr3
