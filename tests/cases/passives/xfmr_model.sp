Transformer model extraction

.include ../../../passives/xfmr.sp

* Each winding is driven alone by a 1 A source with the other winding open, and
* the open-circuit voltages are the Z-parameters. Parasitic capacitors are
* near zero so that L, R and K are seen directly.
.param small = 1e-21

* two-winding block, primary driven
X1 p1 0 t1 s1 0 u1 0 xfmr l1=2.95n l2=3.0n k=0.75 kh=0.7 cox1={small} cox2={small} cp={small} csub={small}
I1 0 p1 dc 0 ac 1
RS1 s1 0 1e12

* two-winding block, secondary driven
X2 p2 0 t2 s2 0 u2 0 xfmr l1=2.95n l2=3.0n k=0.75 kh=0.7 cox1={small} cox2={small} cp={small} csub={small}
I2 0 s2 dc 0 ac 1
RP2 p2 0 1e12

* three-winding block, primary driven
X3 p3 0 t3 a3 0 ua3 b3 0 ub3 0 xfmr3 l1=0.53n l2=21n k=0.7 kab=0.5 kh=0.7 cox1={small} cox2={small} cp={small} csub={small}
I3 0 p3 dc 0 ac 1
RA3 a3 0 1e12
RB3 b3 0 1e12

* three-winding block, secondary a driven
X4 p4 0 t4 a4 0 ua4 b4 0 ub4 0 xfmr3 l1=0.53n l2=21n k=0.7 kab=0.5 kh=0.7 cox1={small} cox2={small} cp={small} csub={small}
I4 0 a4 dc 0 ac 1
RP4 p4 0 1e12
RB4 b4 0 1e12

.control
set noaskquit
set numdgt = 10

* extract at f0
ac lin 1 1.732g 1.732g
let w = 2*pi*1.732e9
let l1 = imag(v(p1))/w
let l2 = imag(v(s2))/w
let q1 = imag(v(p1))/real(v(p1))
let q2 = imag(v(s2))/real(v(s2))
let k = sqrt(imag(v(s1))*imag(v(p2))/(imag(v(p1))*imag(v(s2))))
let l3p = imag(v(p3))/w
let l3a = imag(v(a4))/w
let q3p = imag(v(p3))/real(v(p3))
let q3a = imag(v(a4))/real(v(a4))
let k3pa = sqrt(imag(v(a3))*imag(v(p4))/(imag(v(p3))*imag(v(a4))))
let k3ab = imag(v(b4))/imag(v(a4))
echo "RESULT xfmr_l1 $&l1"
echo "RESULT xfmr_l2 $&l2"
echo "RESULT xfmr_q1 $&q1"
echo "RESULT xfmr_q2 $&q2"
echo "RESULT xfmr_k $&k"
echo "RESULT xfmr3_l1 $&l3p"
echo "RESULT xfmr3_l2 $&l3a"
echo "RESULT xfmr3_q1 $&q3p"
echo "RESULT xfmr3_q2 $&q3a"
echo "RESULT xfmr3_k $&k3pa"
echo "RESULT xfmr3_kab $&k3ab"
.endc
.end
