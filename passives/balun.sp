* Input balun

.include xfmr.sp

* windings
.param bal_l1 = 3.4n
.param bal_l2 = 8.6n
.param bal_k = 0.7
.param bal_kh = 0.7
.param bal_q = 10
.param bal_a3 = 0.5       $ secondary tap position

* parasitics of TopMetal2 windings, a 10 um by 0.5 mm primary and a 5 um by 3.5 mm secondary
.param bal_cox1 = 10f
.param bal_cox2 = 35f
.param bal_cp = 15f
.param bal_rsub = 800
.param bal_csub = 10f

* tuning capacitors
.param bal_ci_w = 27.7u
.param bal_ci_l = 27.7u
.param bal_co_w = 7u
.param bal_co_l = 7u

.subckt balun rfin out_p out_n vbias vss

* transformer, primary grounded at one end
X1 rfin vss tap out_p out_n vbias vss xfmr l1={bal_l1} l2={bal_l2} k={bal_k}
+ kh={bal_kh} a3={bal_a3} q={bal_q} cox1={bal_cox1} cox2={bal_cox2} cp={bal_cp}
+ rsub={bal_rsub} csub={bal_csub}

* input match
XCI1 rfin vss cap_cmim w={bal_ci_w} l={bal_ci_l}
XCI2 rfin vss cap_cmim w={bal_ci_w} l={bal_ci_l}

* The gates alone would need 112 nH to resonate, so this capacitor completes
* the tank of a 20 nH secondary.
XCO out_p out_n cap_cmim w={bal_co_w} l={bal_co_l}
.ends balun
