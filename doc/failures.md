# Design failures

Each failure met while building duitap, with its cause and its fix. Figures come
from the schematic at the corner named.

## Sensor trip point drifted 13% over the corners

The first sensor tripped at 1.69 mA of replica current at tt, 1.59 mA at
ss_hot and 1.81 mA at ff_cold, against 1.775 mA. The IREF mirrors used L = 1 um,
and DIBL moved the 5 x IREF copy by up to 14% at ff_cold, because its drain sat
0.35 V above the diode's. The replica mirror's input device also ran at 0.24 V
VSD, at the edge of saturation, while its output device had 1.3 V. The IREF
mirrors now use L = 4 um, the reference PMOS is three times wider, and a wide
cascode on the output holds its drain near the replica's. The trip now stays
within -0.8% and +2% of target at the four corners before the half-LSB offset.

## Gain of 38 dB and K below 1

With the first passives, the balun and interstage stepped the voltage up into
almost purely reactive gates, so S21 reached 37.9 dB and K fell to -1.1. The
driver now has 100 ohm across its gates and each cell 200 ohm across its own,
and the balun and interstage were retuned against the real stages for S21 at
1.732 GHz with the driver loaded by about 40 ohm. S21 is 21 dB and K is above 40
at every corner.

## Driver rang at 12 GHz under drive

The first power sweep slowed to 0.6 ps steps from -8 dBm of drive. Both driver
drains and gates swung together at 12.2 GHz, a common-mode loop through Cgd
between the balun's and the interstage's tapped windings, which the differential
termination did not load. The termination is now split into 50 ohm from each
gate to the bypassed gate bias, and about 18 ohm of rppd sits in series with
each gate. The sp bench probes the driver's in-phase modes up to 20 GHz, where
the first circuit showed -46 ohm at 11.4 GHz.

## P1dB of 15.0 dBm at tt from cells that ran out of current

The cells compressed first (their gain fell 0.8 dB at -3 dBm of drive while the
driver's fell 0.4 dB). At a full gate swing a 280 um side gave only about 40 mA,
half of the class-AB peak. The cells now have 140 fingers of 3 um (lv) under
6 um (hv) a side, with the replica and diode scaled with them, and the
interstage, combiner drain capacitors and balun were retuned. P1dB is 17.5 dBm
at tt.

## Trim search could not find an operating point

The DC trim search left RFOUT open, so the combiner's secondary loop had no DC
path and the matrix was singular at its inner node. Every bench now loads RFOUT
and RFIN with 50 ohm, as the IP is used.

## Power sweep took over 10 minutes

ngspice kept every node of the whole circuit, about 1 GB for 220 ns. The pa
bench now saves only the vectors it measures.

## Power sweep too long for the CI budget

With the extracted core and the sweep to +4 dBm, one pa run took about 4.4
CPU-minutes, and the four corners with the pa cases of the crossings would have
taken most of the CI's 45 CPU-minutes. Each drive step now settles for 3 ns
(about three times the matching networks' time constant) and is measured over
four whole cycles, and the sweep has 18 levels instead of 20, so a run took
about 2.2 CPU-minutes. (A 19th level at +5 dBm came later with the driver's
lower load.) Against the longer sweep (6 ns and 4 ns steps) on the
extracted core, P1dB moved by -0.08 dB at ss_hot and +0.13 dB at ff_cold, PAE by
-0.2 and +0.7 points, gain at back-off by -0.22 and -0.13 dB, and the peak
voltages by at most 7 mV (scratch runs of the same netlists).

## Comparator kickback moved the threshold by 100 mV

The compare node is high impedance and the reference is not, so the input pair's
kickback landed on one side only. Each comparator input now sits behind 49 kohm
and 14 fF, with dummy devices that cancel most of the kick.

## SAR double-clocked on slow clock edges

Between its two thresholds an adc_bridge reports an unknown level, and Verilog
counts 0 to x and x to 1 as two rising edges, so DONE came at cycle 22. The cosim
wrapper holds the last known level of each input.

## Top bench ran its transient twice

With `run` in the control block, batch mode ran the netlist's transient again,
and Icarus refused the second run. The control block now ends with `quit`.

## Sensor trip followed the NMOS/PMOS skew

The trip bench read +3.4% at ss_cold, and at the skewed crossings it read -4.1%
(sf_cold_low), +5.9% (fs_cold_high) and below -10% (sf_cold_high, sf_hot_low,
sf_hot_high). The nominal cal run then set the cells 12% low at sf_cold_high and
20% low at sf_hot_high. Most of it came from the hv PMOS mirror. The follower's
VGS is larger than the hv PMOS threshold, so the mirror input runs at or in
triode, and the output's cascode (gate on the mirror gate) left the output drain
up to 90 mV away from rep. That moved the copy by -5.6% at fs_cold_low and +16%
at sf_hot_high. The fold and the 5 x IREF copy added up to 2.8% more, because
their drains sat at VDD/2 and at the reference PMOS's gate while their diodes sat
at one VGS. The output cascode's gate now comes from a four-finger hv PMOS diode
hung from rep at the output's current density, so the output drain follows rep.
The comparator's reference is the reference PMOS diode itself, and the fold runs
at the IREF diode's density, so at the trip every mirror output sits at its
partner's drain voltage and the two lv NMOS errors cancel. The trip is now +1.4%
to +1.9% at the four corners and the twelve crossings.

## Mirror input could not leave triode

A four times wider mirror input (2920 um) was tried to bring it into saturation.
The replica headroom fell to 0.04 to 0.09 V, and to 0.07 to 0.18 V with a
twenty times wider follower as well, and the input stayed in triode. The margin
between the follower's VGS (at least 0.72 V with body effect) and the hv PMOS
threshold (0.67 V at tt) does not depend on the mirror's size. The input keeps
its W/L (1470 um by 2 um), and the output is held at the input's VSD instead.

## Cascode reference current moved with DIBL

The first cascode reference sank its 2.5 x IREF through a plain lv copy, whose
drain followed the cascode node between 0.47 V and 0.94 V. DIBL moved that
current by up to 7%, the reference's VSG with it, and the mirror copy by 1.4% at
sf_hot_high. An hv NMOS cascode with its gate on VDD overcorrected (-6% at
ss_cold). An lv cascode, biased from two mirror fingers through a stacked diode
pair, now holds the sink's drain at the IREF diode's voltage, and the copy stays
within 0.25% at every corner and crossing.

## Loop bench found no unity crossing at sf

At sf_cold_high, sf_hot_low and sf_hot_high the level-shifter loop's gain stays
below 1 at every frequency (peak -1.4, -1.4 and -3.9 dB), because the mirror
input runs in triode there, and the first loop bench voided those runs on a
failed measure. Such a loop cannot ring, so the bench now prints pm_deg as 180
when the gain never reaches 0 dB, and it prints the peak loop gain in every run.

## Loop break point inside the sensor

The first loop bench injected through a 0 V source placed in the sensor itself,
ahead of the follower's gate, which left an ideal source in the product. The
bench is now a command bench that copies the simulated sensor under another name
with the source ahead of the follower, and instantiates that copy. The product
sensor has no source, and the margins are unchanged (121.4 degrees at tt, 96.0
at ss_cold, schematic).

## Odd mode went negative with the first drawn core

The first extraction of pa_core, simulated as Magic writes it (every finger a
device of its own), gave the sp bench an odd-mode margin of -422 ohm at 17.3 GHz
at tt, against 47 ohm on the schematic. Removing only the wiring capacitance
from each hv drain to its own lv drain node (78 fF a side) restored the margin,
and scaling that capacitance put the edge near 70 fF. The kit's hv PCell gives
43 fF of it through its interleaved Metal1 strips. The rest came from Metal2
straps that covered half of every finger and from drain buses that ran over the
row. The straps now cover about 1 um near each end of the fingers, the drain buses run
above the row, and the drain straps keep 0.8 um from the cascode-gate bar. The
drain carries 58 to 59 fF to its lv drain and 48 fF to the cascode gate (from
69 fF), and the margin with Magic's netlist is 52 ohm at tt and at least 48 ohm
at every corner. Note that 30% more drain-to-lv-drain capacitance brings the
mode back near 19 GHz at tt, so a denser layout of the cells must be checked for
it.

## Extracted core too slow for the benches

With every finger a device of its own (1,334 MOS), the pa bench did not finish
within its 15 minutes at tt, one cal run took 4 minutes instead of 10 s, and the
core bench's DC sweep took 5 minutes at ss_hot, slowed by the floating resistor
bodies that the simulation netlist ties down through 1e15 ohm. The cal deck also
found no vector for the cell's lv drain, which Magic names xa_m_p. The benches
now simulate the project's own extraction (make netlist): Magic's netlist with
the parallel fingers of each device folded into one multi-finger device (junction
areas and perimeters summed), every wiring capacitance kept, the resistor bodies
tied to vss and the inner nets named as in the schematic. At tt pa then takes
3.0 minutes (2.3 on the schematic), and sp 32 s and cal 39 s, each with its
extraction. The core bench finds its bias from four operating points instead of
a DC sweep.

## Driver swung twice its budget at P1dB

At P1dB the driver's drains swung 0.63 V a side at tt, and its lv peak reached
1.78 V at tt and 1.92 V at ff_cold. The interstage had been tuned to give the
driver 40 ohm on the assumption that the driver's own output conductance was
13.6 mS. An ac probe of the whole circuit at tt, which splits the admittance at
the drains between the driver and the interstage, gives 1.8 mS (564 ohm across
the drains) and 0.6 pF a side, so the drains saw about 80 ohm. The balun's test
deck had the same error on the driver's input (51.5 ohm where the probe gives
109 ohm). The cells' gate terminations are now 400 ohm rather than 200, so the
gates take half the power for their swing, and the interstage primary is
1.15 nH rather than 2.87 nH, so the gate swing is 1.5 times the drain swing
and the driver sees 55 ohm. The test decks now use the probed driver and gate
admittances. The driver's lv peak at the P1dB step is at most 1.56 V (ff_cold).

## P1dB at ss_hot held by the cascode's current

The pa bench now splits the compression at P1dB between the drive chain (cell
gate swing over source drive) and the cells (output over gate swing). At
ss_hot the cells took 0.74 dB of the 1 dB and the drive chain 0.26 dB. A DC
sweep of one cell side at ss_hot tops out at 55 to 65 mA (90 mA at tt). The
hv cascode's gate sits at VDD_PA (1.7 V) and it needs about 1.4 V of gate
drive for 45 mA at 85 C, so the lv device under it is driven into triode
and the transconductance flattens long before the drain runs out of
voltage. Raising the combiner's load from 65 to 85 ohm, bypassing the
interstage taps and widening the cascode-gate bypass raised PAE at ss_hot
to 18%, but P1dB only from 13.2 to 14.2 dBm. The load cannot go further,
because at 85 ohm the drain already swings down to 0.85 V at ss_hot.

Changes to the cells were tried in scratch copies of the schematic and none
is built. Each figure is P1dB at ss_hot and the worst peak at the P1dB step.

| Change | P1dB at ss_hot | Peak that fails |
|---|---|---|
| Combiner load, tap bypass and cascode-gate bypass (built) | 14.2 dBm | none |
| hv cascodes twice as wide, replica with them | 14.8 dBm | lv drain 1.72 V at ff_cold |
| the same, cascode gate held at 1.75 V by an ideal source when VDD_PA is higher | 14.8 dBm | none (1.57 V) |
| hv cascodes twice as wide and cell bias at 560 x IREF | 15.4 dBm | lv drain 1.79 V and driver 1.63 V at ff_cold |
| hv cascodes three or four times as wide, earlier passives | 14.1 and 13.3 dBm | not run |
| hv twice and lv 1.6 times as wide | 14.2 dBm | not run |

Wider cascodes load the cascode node and ripple the cascode gate harder, and
a lower bias moves P1dB deeper into saturation at ff_cold through the class-AB
gain expansion, so the lv drain overshoots there. The driven cascodes of the
next section close P1dB at ss_hot.

## Driven cascodes for P1dB at ss_hot

At the P1dB step at ss_hot the committed cell's lv drain falls to 0.12 V and its
drain to 0.77 V, so both devices are in triode at the current peak. With ideal gate
drive, cascodes twice as wide (and the combiner's drain capacitor retuned) left the
fundamental drain current unchanged at 24 mA a side for the same gate swing, so the
cascode's own current is not what limits the cell. Raising the cascode gate at the
current peak does help. Each hv gate now has its own node, fed from the shared
cascode-gate node through 5.2 kohm of rppd and driven from its own side's lv gate
through a 3 pF MIM, so it swings at about 0.6 of the lv gate. The same 0.25 V
swing lowers the hv gate while the lv device is off, which keeps the lv drain well
below its rating at ff_cold.

Driven this way the cascode couples its drain back to the lv gate through its
gate-drain capacitance, and the drains show negative resistance near 1.55 GHz
(K = -14 at tt). A 0.25 pF MIM from each drain to the other side's hv gate cancels
the 0.26 pF of small-signal gate-drain capacitance. K is then above 9 with that MIM
15% smaller or larger, and it fell below 1 with half the area (9 um a side). The driven
gates load each lv gate with about 4 mS, as the 400 ohm termination did, so the
terminations are removed. The gate capacitance rises from 0.7 to 2.1 pF a side,
and the interstage is retuned (primary 0.85 nH, secondaries 4.0 nH, drain MIM 45 um).

Under drive the driven gates' conductance grows (from 4.3 to 7.2 mS a side at
ff_cold with ideal drive), the driver's load falls with it, and the drive chain
compresses 1.2 to 2.7 dB at P1dB while the cells expand. At the 700 x IREF bias
this left P1dB at 15.6 dBm at ss_hot and 15.3 dBm at ff_cold. Moving the bias to
490 x IREF (a 50-finger replica at the sensor's unchanged 1.75 mA trip, and a
6-finger bias diode to keep the code near 16) gives the cells enough expansion to
carry every corner above 16 dBm. The bias change alone, on the committed cell,
gives 14.8 dBm at ss_hot and takes the driver to 1.67 V at ff_cold.

| Change | P1dB at ss_hot | PAE at ss_hot | Peaks at ff_cold (lv cell, driver, hv) | P1dB at tt |
|---|---|---|---|---|
| committed cell | 14.2 dBm | 17.8% | 1.542, 1.560, 3.527 V | 17.2 dBm |
| driven cascodes, 700 x IREF | 15.6 dBm | 21.2% | 1.220, 1.441, 3.152 V | 16.3 dBm |
| 490 x IREF alone | 14.8 dBm | 19.9% | 1.558, 1.667, 3.584 V | not run |
| driven cascodes, 490 x IREF | 16.6 dBm | 24.2% | 1.398, 1.554, 3.470 V | 17.5 dBm |

The pa bench now drives up to +4 dBm, because P1dB at ss_hot needs about -0.6 dBm
of drive, and its hv rows read each cascode's own gate node.

The cells are built as studied, except that the replica stays at one 35-finger
layout unit (1:8 of a cell). Its target therefore moves to 490 x IREF / 8
(1.225 mA) rather than the bias moving under a fixed trip. The sensor's input
mirror has 104 fingers against the output's 8 (147 before), at the same 12.5 uA a
finger, so each mirror output still sits at its partner's drain voltage at the
trip. The trip lies 1.5 to 1.8% above target at the four corners and 1.3 to 1.8%
at the twelve crossings. The DAC base moved to 95 uA (see the next section). The
neutralization caps add to the drains, which now carry 0.61 pF a side rather than
0.43 pF, and that left the cells' loads at 82 - 16j and 84 - 22j ohm. The
combiner's drain capacitor is 28.5 um rather than 29.5 um, which restores about
85 - 12j ohm, adds 0.5 points of PAE at ss_hot and lowers the hv peak at ff_cold
by 74 mV. The schematic gives these figures from the pa and cal benches at commit
e357fbb.

| Corner | P1dB | PAE | Gain at 10 dB back-off | Peaks (lv cell, driver, hv) | Code | Cell current error |
|---|---|---|---|---|---|---|
| tt | 17.52 dBm | 27.5% | 20.98 dB | 1.225, 1.532, 3.196 V | 14 | 1.59% |
| ss_hot | 16.60 dBm | 24.8% | 18.81 dB | 1.213, 1.515, 2.918 V | 19 | 0.47% |
| ss_cold | 17.47 dBm | 29.0% | 22.66 dB | 1.211, 1.490, 3.063 V | 22 | 0.73% |
| ff_cold | 17.34 dBm | 26.6% | 22.77 dB | 1.380, 1.532, 3.396 V | 10 | 1.28% |

These checks of the built cells were run once in scratch copies of the
schematic. None of them failed.

| Check | Result |
|---|---|
| neutralization caps 15% smaller in area, sp at tt and ff_cold | K at least 28.0 and 8.4, every mode above 0.35 ohm |
| neutralization caps 15% larger in area, sp at tt and ff_cold | K at least 53.8 and 51.1, every mode above 0.35 ohm |
| 100 ns at the P1dB step (0 dBm at ss_hot, -4 dBm at ff_cold), spectrum of the last 80.8 ns | largest line off the harmonics -80 dBc (a cascode gate's slow settling at 62 MHz), -89 dBc at RFOUT |
| trim code 2 LSB low, pa at ss_hot (code 17) and ff_cold (code 8) | P1dB 16.72 and 17.62 dBm, peaks at ff_cold 1.426, 1.564, 3.462 V |
| trim code 2 LSB high, pa at ss_hot (code 21) and ff_cold (code 12) | P1dB 16.48 and 17.05 dBm, peaks at ff_cold 1.377, 1.529, 3.398 V |
| bias diode's threshold 8 mV high and low, cal at ss_cold and ff_cold | code 18 and 27 at ss_cold, 6 and 13 at ff_cold (nominal 22 and 10) |

## Driver drain overshoot with both supplies high

With VDD at 1.26 V and VDD_PA at 1.9 V the driver's lv drain reached 1.645 V at
sf_hot_high, 1.633 V at fs_hot_high and 1.620 V at ss_cold_high at the P1dB step
(extracted core, `make crossings`). The drains sit at VDD through the
interstage's primary, P1dB is higher there (17.9 to 18.7 dBm) and the drive
chain took most of the compression, so the drains swung 0.40 V a side. The
interstage primary is now 0.5 nH rather than 0.85 nH, with a 58 um drain MIM
rather than 45 um, so the gate swing is about 2.5 times the drain swing and the
driver sees 23 ohm rather than 40 ohm. The driver's bias is 8 x IREF rather than
6 x IREF (20.8 mA a side at tt), which adds about 11 mW of quiescent power. Each
figure below is from the pa bench on the extracted core (scratch runs).

| Change | Driver peak at sf_hot_high | P1dB at sf_hot_high | P1dB at ff_cold |
|---|---|---|---|
| before | 1.645 V | 18.01 dBm | 16.88 dBm |
| primary 0.6 nH, 7 x IREF | 1.580 V | 17.90 dBm | 16.87 dBm |
| primary 0.5 nH, 7 x IREF | 1.556 V, the sweep ended short of the overdrive step | 17.86 dBm | not run |
| primary 0.5 nH, 8 x IREF (built) | 1.541 V | 17.88 dBm | 16.86 dBm |
| the same, 140 fingers a side at 7 x IREF | 1.566 V | 17.94 dBm | not run |

The lower load costs about 0.8 dB of gain, so P1dB needs up to +0.8 dBm of
drive at sf_hot_high, and the pa bench's sweep now ends at +5 dBm to reach the
step 3 dB beyond it. About 45 mV of the remaining peak is the cells' fourth
harmonic, which sits on the cell gates in common mode and reaches the driver's
drains through the halves of the interstage's windings.

## Neutralization too large on the extracted core

The neutralization plates were first sized on the extracted core at the 700 x
IREF bias (13.75 um a side). At 490 x IREF the extracted core's K fell to -2.1 at
ss_cold with 10% more plate area and to 4.6 at ss_hot, because the cascodes'
gate-drain capacitance is smaller at the lower current, so the window moved
down. Sweeps of the plate area at the four corners (scratch copies of the
extracted netlist, sp bench) put K above 1 from below 0.74 to about 1.05 of the
first area. The plates are now 12.8 um, near the middle of that window on a
log scale. With 15% less area K was 1.67 at ff_cold, and with 15% more it was
11.7 at ss_cold. After the driver's retune and the two-unit replica the same
checks gave 1.82 at ff_cold and 17.0 at ss_cold.

## Cells ran 1% above the replica's share on an rc extraction

A resistance extraction of the drawn core at tt (Magic, parasitics "rc", a
scratch configuration) put every lv source 5 to 6.5 mV above the vss port. The
replica's fingers sat at 6.43 mV and the cells' groups 0.26 to 0.67 mV below
them, so the cells ran 0.71% (A) and 1.06% (B) above 8 x the one-unit replica,
against 0.34% on the capacitance-only extraction that core_match judges. The
port was on the ring's left corner, so the row was fed from one end. Magic also
merged the plane's TopVia1 array into one contact, which joined the top metals
to Metal5 at a single point, and the bias diode returned through the ring rather
than the source bar (0.87 mV below the replica). A port at the centre of the
plane fed the row from its middle and put the cells 1.9 to 2.0 mV above the
replica (2.2%). The port is now on a TopMetal2 return below the ring that joins
the plane only at both ends, the plane's TopVia1 is placed in blocks 1.2 um
apart, and the diode returns through the source bar on Metal3. On the rc
extraction every group then sat 0.18 to 0.20 mV below the replica, A and B
alike, the diode 0.19 mV below it, and the cells 0.59% above 8 x the replica.
Note that this check was run on the one-unit replica before its last two DRC
edits, and that it was not repeated on the two-unit replica, because one rc
extraction of the core takes about 26 minutes.

## Calibrated current missed 10% in two mismatch runs

The first sign-off run with the extracted core gave iq_err_pct up to 10.45% at
ss_hot and 10.24% at ss_cold, both in sample 7, where both cells sat about 10%
high. The errors over the 84 runs had a sigma of about 3.2%. The sensor's own
trip spread is only 0.7% sigma (trip bench with 20 samples), so the rest came
from the devices that the calibration compares. The kit draws one length offset
of 2 nm sigma for each lv device, whatever its size, and at L = 0.13 um a 2 nm
longer replica set both cells 2.45% low (core bench, scratch copy, tt; 2.2% at
700 x IREF). With the replica and each cell side drawn as single devices that
term alone was about 3% sigma. The replica is now two 35-finger units (1:4 of a
cell, 2.45 mA), and the sensor's input mirror has 204 fingers so that the trip
stays 1.5 to 1.8% above target. Each cell side is written as its four drawn
units in the schematic, and make netlist splits the extracted lv fingers into
the same units, because each unit is a PCell of its own in the layout. A
cascode's length offset moves its cell by only 0.05% for 2 nm, so the hv
devices stay one a side. One mismatch sample at ss_cold then found no operating
point, and the cal deck now puts a 1 Tohm shunt on every node.

## Bias code near the top of the DAC at ss_cold

With the 6-finger bias diode and the 85 uA DAC base the SAR settled at code 16
at tt, 21 at ss_hot, 24 at ss_cold and 12 at ff_cold. A diode-to-replica
mismatch of 3 sigma is about 10.8% of current at ss_cold, or 4 to 5 codes, so a
sample there could reach code 29 and leave no margin for the rest of the
spread. A 95 uA base (codes 14, 19, 22 and 10) was run over the 84 mismatch
runs and gave codes from 7 (ff_cold) to 28 (ss_cold), so the mismatch moves the
code by up to 6 and the top end kept only 2 codes of margin. The base is now 40
fingers (100 uA), which moves every code down by 3 from the first base and keeps
the 5 uA LSB, so the quantisation and the trip offset are unchanged. The code is
13 at tt, 18 at ss_hot, 21 at ss_cold and 9 at ff_cold. The cal bench's row
cal_code fails a code of 0 or 31.

## lv drain overshoot at ff_cold

With the drain tank tuned to resonance the lv drain (the cascode's source)
reached 1.60 to 1.63 V at the P1dB step at ff_cold. It overshoots as the drain
rises while the cascode is still in triode, up to the cascode gate less a
threshold, and the cascode gate itself rippled 70 mV at the second harmonic.
The cascode-gate bypass is now 25 pF rather than 5.4 pF and the drain
capacitor leaves each cell's load about 10 ohm capacitive, which keeps the
overshoot near 1.54 V.

## Gear's damping in the RF transients

The pa and top benches integrated with Gear's second-order rule at reltol
1e-4, and its numerical damping at the step sizes that the truncation-error
control chose took 0.18 dB off the small-signal gain at tt. P1dB then read
0.13 dB high, because the knee was taken against a low small-signal gain.
Against runs converged in the step size (Gear at reltol 2e-5 and the
trapezoidal rule at 5e-5 agree within 0.003 dB in P1dB), the trapezoidal rule
at 1e-4 lands within 0.03 dB and takes 40% fewer steps than Gear at 1e-4
(scratch runs of the pa deck at tt). Both RF benches now use the trapezoidal
rule. The cal and top decks also set xtrtol to 7, because ngspice lowers trtol
to 1 for the whole circuit when an XSPICE device is present. At ff_cold, the
21 cal runs gave the same codes and currents within 0.0002% with it, in 30%
fewer iterations; reltol 1e-3 was tried as well, moved two of those codes by
one, and was dropped.

## Model P1dB 0.61 dB high with the cells swept alone

The first section tables were converted from a pa run at tt on the extracted core, in
which the cells were swept alone from gate sources through 1 ohm. The model then gave a
P1dB of 17.98 dBm against the transistors' 17.37 dBm, which misses the 0.5 dB of the
specification. The error came from the cells section. At the chain's own gate
amplitudes the cells table gave up to 0.68 dB more output than the chain (at -7 dBm of
drive), across the range where the class-AB gain expands. In the chain the mean voltage
of the lv gates fell from 0.527 V to 0.516 V at that step, and that of the cascode gates
from 1.800 V to 1.777 V, while the separate sweep held the lv gates at 0.527 V at every
amplitude. At about 1.2% of current per mV of gate bias, that droop alone lowers the
cells' expansion. With the cells table taken from the chain's own steps (RFOUT over the
gate phasor) the model gave 17.38 dBm, 0.01 dB from the transistors, so the model and
its interpolation are not at fault. The cells must therefore be swept with their gates
at the bias and harmonic load that the interstage gives them. A later run fed the cells
through the interstage from a source at its primary, and the model then gave 17.30 dBm
(0.07 dB). These were scratch runs of the model on copies of the runs' records.
Swept in even steps of gate amplitude up to 1.5 times the chain's largest, the same
interstage-fed cells read up to 0.22 dB below the chain near P1dB and the model missed
by 0.25 dB at tt, because the bias nodes sag for a while after each step and larger
steps sag them more. The cells sweep now steps through the chain's own gate amplitudes
and two more beyond, and the model came within 0.08 dB at tt (pa bench, signoff sim).

## Tap resistance sweep left the combiner unchanged

`signoff sim signoff/duitap.toml pa --corner tt --at comb_ra=2` gave exactly the
figures of the nominal run (17.3728 dBm and 25.4966% at tt). signoff writes an --at
parameter into the header that a command bench includes first, and the combiner's own
`.param comb_ra` further down replaced it, because ngspice keeps the last definition.
Decks are not affected, since signoff also appends the parameter at their end.
The command benches' shared circuit (benches/benchkit.py) now repeats the header's
parameters after the circuit's includes, so an --at parameter reaches the passives of
every command bench built on it. tools/ra_sweep.py reads the tap resistors and the
primary halves back from the trim run, so a sweep whose parameter did not reach the
combiner fails. The sweep's run at 2 ohm and a1 = 0.5 gave the same P1dB and PAE
(16.59 dBm and 22.72%) with this as with its first, bench-local fix, and the pa bench
at tt gave the figures of the sign-off (scratch runs with signoff sim).

## Held bias drifted with temperature and supply

With the code held after calibration, the cells moved +5.3% at 85 C, -2.8% at
-40 C and -3.4% at VDD_PA = 1.7 V at tt, because the bias diode's lv drain sat at
VG (0.52 V) while the cells' sat near 0.83 V under a cascode gate that follows
VDD_PA. Three bias circuits were tried with the hold bench on the schematic.

- The diode got an hv cascode on the cells' cascode gate, an lv NMOS follower
  from its drain drove VG, and the DAC's PMOS sources on VDD were folded into
  VDD_PA by an lv NMOS and an hv PMOS mirror. The held error still moved from
  -6.4% to +5.8% at tt. The follower put the cascode's drain at 0.93 V, 0.1 V
  above its source, so the cascode ran in triode, and the DAC's PMOS sources
  (L = 1 um at 0.6 V of VSD) moved 3% for 60 mV of VDD.
- The DAC became lv NMOS sinks at the IREF diode's density, cascoded, feeding
  an lv PMOS mirror on VDD_PA. A cascode gate on VDD left the sinks' VDS
  following VDD (1.5% for 0.1 V even at L = 4 um), so the cascode now takes its
  gate from a second diode stacked on the IREF diode. The drift fell to -0.9%
  and +0.8% at tt, but the follower's fixed level shift left either the PMOS
  output (0.35 V of VSD at ss) or the diode's cascode (0.13 V of VDS at
  ff_cold, VDD_PA = 1.9 V) at the edge of triode, +2.6% at ss_hot. The window
  for the cascode's drain moves with VDD_PA, which a level shift from VG cannot
  follow.
- The diode stack now draws its current from its own lv PMOS diode on VDD_PA,
  so its drain sits one VSG below VDD_PA and the cascode keeps about 0.4 V. A
  1:1 PMOS copy meets the DAC's cascoded sinks at the compare node, and an lv
  PMOS at the mirror's density drives VG from it, which holds the compare node
  within 6 mV of the mirror input. The held drift is at most 0.7% over the box
  at the four corners (hold bench, nominal runs on the schematic).

## Bias loop margin read from a broken Miller path

The bias loop's first margin was 378 degrees, with its phase rising from the
dominant pole. Broken at the VG driver's gate, the Miller capacitor still
joined VG to the compare node, so the opened circuit held a loop of its own
(VG, the diode, the mirror, the capacitor) and a pole in the right half plane.
The loop bench now breaks the loop at the bias diode's gate, where that path is
inside the loop. The first compensation (3.75 pF and 520 ohm) then gave 29
degrees at 54 MHz. With 12.7 pF, a 200 uA driver and the same 520 ohm the loop
crosses near 20 MHz with 63 to 77 degrees over the corners. A 1 kohm zero
flattened the gain above the crossing and moved it to 96 MHz at ss_cold (53
degrees), where the phase of the cell gates behind R_iso falls fast.

## Device strips above their current limit

The kit's MOS PCells draw each source and drain strip as 0.16 um of Metal1, and
the first drawn core put Via1 over only part of each finger, next to its bar or
plate. At P1dB at tt the cells draw about 93 mA, or 0.33 mA for each inner
strip, so the rest of each strip carried 1.4 to 1.75 times the Metal1 limit of
the kit's technology LEF (1 mA/um), and about twice that at 3 dB above P1dB.
Every strip now has a Via1 column along its whole finger and a 0.29 um Metal2
strap (0.58 mA). The lv drains and hv sources meet in a Metal2 plate between the
two devices, 2.8 um tall so that the four lv drain tracks land on it at the
middle of each unit only. The hv drains feed a bar on Metal3 and Metal4 under
their riser, the lv sources reach the ground plane through a stack of cuts on
each strap, and the two return risers are 12 um wide rather than 6 um, because
each may carry the whole core current. layout/pa_core.py writes the drawn width
or cut count of each such path to build/layout/pa_core_em.json, and the pa
bench's em_ratio judges them over the drive step 3 dB above P1dB. It reads 0.63
at tt and 0.55 at ff_cold. The largest is the lv drain track, with its assumed
imbalance of a tenth of a unit, and the straps follow at 0.62 and 0.54.

## Full-finger straps doubled the cascode's drain-to-source wiring

The Metal2 straps of neighbouring hv strips run side by side at the PCell's
0.83 um pitch, so each cell drain now has 124 fF of wiring capacitance to its
own lv drain node, against 58 fF before, and 264 to 297 fF of wiring in all,
against 199 to 230 fF. Straps of the minimum 0.2 um width still gave 113 fF (a
scratch extraction), and they would not carry a strip's current at 3 dB above
P1dB. S21 and the mode margins hardly move (a scratch copy of the extraction
with the old 58 fF gave 19.52 dB at tt against 19.63 dB), but K at ff_cold
fell from 16.3 to 6.2 (Rroute 0.1 ohm), and the neutralization's window
narrowed. With the plates scaled in area in scratch copies of the extraction
and the schematic (sp bench, Rroute 1.0 ohm), K stays above 1 from about 0.90
to 1.24 of the area of the 12.8 um plate, against about 0.85 to 1.21 when the
plates were sized. With the old 58 fF, 0.85 of the area gave K = 5.4 at
ff_cold.

| Plate area | K at ff_cold | K at ss_cold |
|---|---|---|
| 0.85 | -2.09 | 19.2 |
| 0.90 | 0.74 | not run |
| 0.95 | 3.87 | not run |
| 1.00 | 7.31 | 58.7 |
| 1.15 | 21.3 | 17.9 |
| 1.22 | not run | 2.39 |
| 1.30 | 59.0 | -6.63 |
| 1.50 | 4.95 | -17.9 |

A plate of about 13.1 um (1.05 of the area) would sit in the middle of the new
window on a log scale. Repeated on the extraction with the four-device replica
and the Metal5 islands (below), the window ran from 0.903 to 1.230 of the 12.8 um
plate's area, so the plates are now 13.15 um, 1.055 of that area, in the schematic
and the layout. Scaled about the new plate, K stays above 1 from 0.86 to 1.16 of
its area, which is narrower than 15% either way.

| Area of the 13.15 um plate | K at ff_cold | K at ss_cold |
|---|---|---|
| 0.85 | 0.58 | 26.2 |
| 0.86 | 1.25 | 28.2 |
| 0.87 | 1.96 | 30.6 |
| 0.90 | 3.88 | 38.1 |
| 1.00 | 11.5 | 74.6 |
| 1.10 | 22.9 | 14.6 |
| 1.15 | 31.6 | 3.42 |
| 1.16 | 34.0 | 1.80 |
| 1.17 | 36.6 | 0.36 |

With the plates drawn at 13.15 um, K is 48.6 at tt and 175 at ss_hot, and every
mode margin of the sp bench stays positive at the four corners. The planted fault
core_neutralization_own_drain still applies and gives K = -61 at ff_cold.

## Core match over mismatch above 6% on the extraction

The row core_match_mismatch (6% over 20 samples at each corner) read up to
6.48% on the extracted core, and 5 of its 80 mismatch runs lay above 6% (tt
sample 18, ff_cold samples 9 and 18, ss_cold samples 9 and 18). The schematic
reads at most 5.92% with the same seeds (ss_cold), and the extraction of the
previous layout, with the previous schematic, reads up to 6.13% at ss_cold and
6.09% at ff_cold. The extraction holds only capacitance, and its nominal
core_match equals the schematic's within 0.0001%. The mismatch runs differ in
which device takes which draw, because the folded netlist lists its devices in
Magic's order and joins the replica's two hv devices into one.

The cause was the replica's device count. The kit gives every device one
length offset of 2 nm sigma whatever its size, which moves a unit's current
about 2.4%, and the replica had two devices against a cell side's four, so its
length error was the root of two larger than a side's. The replica's lv fingers
are now drawn as four PCells, 18 + 17 in the left replica unit and 17 + 18 in
the right one, with the same footprint, straps and wiring. The schematic has
the same four devices (XMRCS1 to XMRCS4), and make netlist splits the replica's
70 extracted fingers by the counts in layout/pa_core_fingers.py, which the
layout script reads too. The sigma of each cell's error over the 20 samples fell
from 2.4 to 2.9% to 1.7 to 2.2%, and the row now passes.

| Corner | core_match | core_match_mismatch, before | core_match_mismatch, now |
|---|---|---|---|
| tt | 0.344% | 6.11% | 5.31% |
| ss_hot | 0.368% | 5.87% | 5.18% |
| ss_cold | 0.321% | 6.48% | 5.46% |
| ff_cold | 0.301% | 6.45% | 5.47% |

The schematic gives at most 3.77% with the same seeds. The worst sample on the
extraction is another one than before, because the folded netlist lists its
devices in Magic's order and each device takes the next draw.

## Hold bench too slow for 84 runs

On the extracted core each operating point of the whole circuit needed gmin
stepping, about 600 Newton iterations, and the hold bench's 14 of them (five
trial codes of the trim, the corner and eight vertices) took about 10
CPU-seconds a run. The vertices now come from two DC sweeps of temperature
inside VDD_PA, one for each VDD, each point starting from its neighbour's
solution, and every operating point goes to gmin stepping at once. The driver,
its balun and the comparator, which carry no DC into the bias path, are left
out of the bench's circuit. A run takes about 3 CPU-seconds. The vertex sweeps
gave the 20 samples at ss_cold the same held errors as the operating points, to
the last printed digit. The bias loop is what defeats Newton's method at once:
with VG and ibias held by sources, an operating point converged in 71
iterations.

A DC sweep of all 32 codes for the trim was tried too, with the SAR's decisions
replayed on the comparator's input at each code. At ss_cold it took a third of
the time of the five operating points, but at tt its points near the trip fell
back to gmin stepping one after another (10,000 iterations, 12 CPU-seconds), so
the trim keeps the SAR's five trials. The sweep needed the pins to take the code
plus a half before rounding, because a point reached by source stepping landed
a hair below its code and the bits read one LSB low. The code pins now follow
one source through behavioural sources at VDD's level, and that source's node
was first named code, which the control language then read in place of the
search's own variable, so every trial was kept and the trim ended at 31.

## Ground plane's Metal5 ran in parallel with the top metals

The ground plane under the gate buses was one sheet of Metal5 stitched to
TopMetal1 and TopMetal2 over its whole area, and the path file for em_ratio left
Metal5 out because its sheet resistance gives it only a small share of the
current along the row. The current limits judge a parallel path with the whole
current unless a resistance extraction gives the split, so that argument does
not hold. The substrate ring's Metal1 was a second such path, because every unit
but the replica's tied the bottom of the ring to the plane, and the ring's sides
and top joined the two end units to the bypass strap at the centre. The plane's
Metal5 is now cut into islands 0.6 um apart (Mn.f), one under each unit and one
under the replica pair, with the TopVia1 blocks centred on each island. The
bottom of the ring is one ptap1 segment for each island, tied to it as before,
the sides hang on the end islands, and the top is three segments, tied at the
two ends and over the bypass strap. A flood fill of Metal1 to Metal5 with their
cuts finds no connection between two islands, so only TopMetal1 and TopMetal2
carry the current along the row. The path file lists each island with its unit's
current (a quarter of a side) and each top metal with the whole supply current.

| Current against its limit, 3 dB above P1dB | tt | ff_cold |
|---|---|---|
| a cell unit's Metal5 island | 0.174 | 0.144 |
| the replica pair's island, 0.6 of a side | 0.209 | 0.173 |
| TopMetal1 of the plane | 0.233 | 0.192 |
| TopMetal2 of the plane | 0.219 | 0.180 |
| em_ratio, the lv drain track | 0.632 | 0.524 |

The gate buses' wiring capacitance moved by less than 0.5 fF of 158 to 186 fF,
and their coupling to every other net is unchanged, because the gaps are 2% of
the row and TopMetal1 covers them. core_match is unchanged on the extraction,
which holds no resistance. In a resistance extraction at tt (Magic, "rc", a
scratch configuration) the cells ran 0.507% above four times the replica with
the islands against 0.557% with the whole plane. The extraction took 3.5
minutes with the islands and 25 minutes with the whole plane.

## Probed bias nets named only by the LVS match

The benches probe the bias diode's lv drain as xcore.dm and the replica's as
xcore.rep_m. The extraction gave those names only because signoff names the
nets of a clean LVS match after the schematic, and under a layout fault only
labelled nets keep their names. Both now have a label in the top cell, on the
Metal2 of the replica's lv drain plate at the centre and of the diode's, and the
hold and loop benches find them at tt.

## CI over its CPU budget

Two clean-clone runs of `bash .ci/run` at commit 89e7bec, with the hold, rugged and
core-mismatch rows and the loop's power-up added, took 65.0 and 66.1 CPU-minutes
(user and system; 1553 s and 1652 s of wall time) against a budget of 65. By the run
folders' times the cal bench's 84 runs took 40% of the simulation, the pa bench with its
crossings and its planted fault 29%, and the hold bench 7%. A profile of one cal run
gave about 65% of its time to the evaluation of the PSP devices, so the cost follows
the Newton iterations; the clock's edges, which restart the step twice a cycle, hold
about 60% of the time points. The machine's speed moved as much as the budget's margin:
the 21 cal runs at tt took 375 and 215 CPU-seconds (user and system) in two runs with
four jobs, and 329 and 335 with two, so the number of jobs was kept.

Fix: the cal deck runs at ngspice's own relative tolerance, 1e-3, where every other
bench keeps 1e-4, which takes about 30% fewer iterations. Over the 84 runs (`signoff
sim signoff/duitap.toml cal` against the sign-off run of commit 770f767), 83 gave the
same code and currents to 0.0002%. In tt sample 2 the trial of code 14 fell the other
way, and the code came out 14 instead of 13 (cells 1.19% instead of 2.81% from their
target): the replica stood at the trip at that trial. The worst of the 84 runs is
unchanged (4.90%, ff_cold sample 11). The build's pip install, which took about 1
CPU-minute in all, no longer byte-compiles the packages.

## Mode copy of IREF off by up to 5%

The first mode-scaled copy of IREF used 1 um sink fingers against the IREF diode's 2 um
ones, fed a PMOS pair on VDD without cascodes, and drove a diode of 1 um fingers. The
trip came out at +5.1% at tt in the nominal mode and +8.3% in the low mode (trip bench,
schematic), against 0 to 3%. Two causes added: the kit's narrow-width effect gave the
1 um fingers 3.9% less current than 2 um ones at one gate voltage, which the sensor's
2 um sinks on the copy's diode did not undo, and the PMOS pair's output sat 0.16 to 0.31 V
further from VDD than its diode, which with the sinks' higher VDS put the low mode's
copy 3.8% high.

Fix: every unit finger of the copy is 2 um, as in the IREF diode and the DAC's and the
sensor's sinks. The sinks are under a cascode at the IREF stack's density, and the PMOS
pair under cascodes whose gates sit on the copy's diode, so both PMOS devices see one
VSD in every mode. The cascode's width (20 um) centres the trip: 0.85 to 2.65% over the
four modes and corners, 0.89 to 1.36% in the nominal mode.

## Replica headroom in the high mode

With the high mode's 1.15 times the current, the sensor mirror's 204 input fingers
would hold the replica's drain 0.29 V below VDD_PA at ss_hot and about 0.33 V at the
fs_hot_low crossing, against 0.3 V, as the plan's independent reading worked out.
Fix: the mirror is 255:10 fingers at the same ratio of 25.5. The headroom is now
0.230 V in the high mode and 0.204 V in the nominal mode at ss_hot (trip bench).

## DAC headroom read as zero below code 16

The hold bench took the DAC's headroom from the MSB sink's drain, which stands at ground
whenever bit 4 is off. In the low mode the search ends at code 15, and the bench printed
0 V. Fix: the bench takes the least drain voltage of the sinks that the code switches on.

## IM3 at 10 dB back-off: three attempts

The stretch row im3 asks for the model's two-tone IM3 at 10 dB back-off to be at most
-30 dBc at every corner. Each attempt below was one change to the design of commit
107e36f (the nominal mode, before the power modes), run with the pa bench at tt,
ss_hot, ss_cold and ff_cold on the extracted core (`signoff sim signoff/duitap.toml pa
--corner C --samples 0`), and with the cal bench at tt for the quiescent power, then
reverted. The sp, top, loop, hold and trip benches were not rerun for them.

### What sets the IM3

The model's own tables say where the IM3 comes from. At tt, with the drive section's
AM-PM held at its small-signal value, the model gives -33.3 dBc instead of -25.8 dBc.
With the AM-AM of either section held flat instead, it gives -26.1 dBc (drive) or
-25.9 dBc (cells). Scaling the drive section's AM-AM deviation by 2 to 4 makes it worse
(-25.6 to -24.9 dBc), because the phase term is in quadrature with the gain terms.

The drive section's AM-PM is the phase of the load that the interstage presents to the
driver. In the pa bench's own tt record the phase from the driver's gates to its drains
turns by +8.4 degrees at the -9 dBm step, while the balun and the interstage's voltage
ratio turn by less than 1 degree. The cells-alone sweep, fed by an ideal current at the
primary, shows the same shape on the transimpedance to the gates (+9.9 degrees at
0.58 V of differential gate swing, back to +3.5 degrees at 0.83 V). The source is
therefore the cells' input capacitance under drive, seen through the tuned gate network,
and the driver acts as a current source into it.

| Corner | P1dB (dBm) | PAE at P1dB (%) | Gain at 10 dB back-off (dB) | IM3, model (dBc) |
|---|---|---|---|---|
| tt, committed | 16.96 | 23.68 | 19.87 | -25.84 |
| ss_hot, committed | 16.62 | 22.77 | 17.43 | -22.78 |
| ss_cold, committed | 17.06 | 25.46 | 21.43 | -23.70 |
| ff_cold, committed | 15.99 | 20.45 | 21.92 | -31.16 |

The committed quiescent power is 91.4 mW at tt.

### Attempt A: driver bias mirror at 6 x IREF

Change: spice/drv.sp, XMNB from 32 to 24 fingers (w=48u), so the driver's gate-bias
diode gets 6 x IREF instead of 8 x IREF.

| Corner | P1dB (dBm) | PAE at P1dB (%) | Gain at 10 dB back-off (dB) | IM3, model (dBc) |
|---|---|---|---|---|
| tt | 16.95 | 24.64 | 18.71 | -25.93 |
| ss_hot | 16.59 | 23.33 | 16.47 | -22.83 |
| ss_cold | 17.05 | 26.40 | 20.34 | -23.60 |
| ff_cold | 15.99 | 21.61 | 20.71 | -32.52 |

Quiescent power 80.5 mW at tt. Every locked row of the pa and cal benches is met. The
IM3 moved by at most 0.1 dB at tt, ss_hot and ss_cold, and improved by 1.4 dB at
ff_cold, where the phase term is smallest.

Why: at back-off the driver carries far less signal current than its bias, so 25% less
bias hardly changes its AM-AM and leaves the load's AM-PM where it was. Only the
small-signal gain fell (1.1 dB at tt, with the driver's gm). The cells' current is set
by the sensor and the DAC, so their expansion did not move either. The 11 mW saved
would be the budget for more cell current, which needs the sensor's ratio and the
calibration window to move with it.

### Attempt B: gate network tuned above f0

Change: passives/interstage.sp, inter_l2 from 4.0 nH to 3.2 nH. The gates then resonate
above f0 instead of a little below it, so the drive section compresses at back-off as
the cells expand. This is the driver-against-cells balance of the plan, made in the
interstage, because the driver's own compression at back-off cannot be raised without
the driver's gain (attempt A).

| Corner | P1dB (dBm) | PAE at P1dB (%) | Gain at 10 dB back-off (dB) | IM3, model (dBc) |
|---|---|---|---|---|
| tt | 17.09 | 23.64 | 17.84 | -28.85 |
| ss_hot | 15.03 | 18.07 | 15.76 | -27.13 |
| ss_cold | 15.88 | 21.52 | 19.78 | -28.08 |
| ff_cold | 17.78 | 25.72 | 19.88 | -33.17 |

Quiescent power 91.4 mW at tt. Every locked row of the pa and cal benches is met, but
P1dB at ss_hot has 0.03 dB of margin and the cells' hv peak at ff_cold is 3.56 V
(limit 3.6 V). IM3 improved by 2.0 to 4.4 dB and is still missed at tt, ss_hot and
ss_cold.

Why: in the tt record the phase from the driver's gates to its drains now turns by at
most +4.2 degrees (was +8.4), and the drive section compresses by 0.74 dB at the -7 dBm
step (was 0.27 dB) against the cells' 0.85 dB of expansion. Both halve the products.
The cost is the gate network's gain at f0 (small-signal gain -1.7 dB at tt, -1.1 dB at
ss_hot) and an earlier compression of the drive section, which takes 1.6 dB off P1dB at
ss_hot and 1.2 dB at ss_cold.

### Attempt C: MOS capacitors at the cell gates

Change: spice/duitap.sp, two cross-coupled sg13_lv_nmos capacitors per cell (gate on one
cell gate, source and drain on the other, bulk at VSS, 30 fingers of 2 um by 0.5 um
each), placed in duitap_analog beside the gate wire estimates, outside the drawn core.
They see the differential gate swing (1.5 V peak at the tt step 3 dB above P1dB), and their
capacitance rises as that swing crosses their threshold, against the cells' own input
capacitance, which changes the other way under drive.

The plan's own changes for this attempt were screened first with the cells-alone sweep
on the schematic core (tt, and ss_hot for the varactors): XCC at 35 um and 55 um
instead of 45 um, and R_iso three times longer, left the phase hump of the
transimpedance between 0.2 V and 0.57 V of gate swing within 1 degree of the committed
schematic (+14 degrees). An NMOS capacitor from each gate to VSS or to the tap did
little. A PMOS capacitor from each gate to VDD promised about as much as the
cross-coupled pair, but it is inverted at rest and adds its whole oxide capacitance to
the tuned gates, so the cross-coupled pair, nearly off at rest, went to the pa bench.

| Corner | P1dB (dBm) | PAE at P1dB (%) | Gain at 10 dB back-off (dB) | IM3, model (dBc) |
|---|---|---|---|---|
| tt | 15.58 | 19.49 | 19.03 | -32.39 |
| ss_hot | 16.03 | 20.87 | 16.44 | -30.58 |
| ss_cold | 16.66 | 24.02 | 20.20 | -24.76 |
| ff_cold | 14.34 | 15.82 | 21.06 | -33.87 |

Quiescent power 91.4 mW at tt. The locked row p1db is missed at ff_cold (14.34 dBm,
limit 15 dBm), and IM3 is missed at ss_cold. The twotone bench confirmed the gain in
IM3 on transistors: -32.78 dBc at tt and -30.04 dBc at ss_hot (model -32.38 and
-30.58 dBc, within 0.54 dB).

Why: at tt the phase from the driver's gates to its drains now peaks at +3.5 degrees at
the -12 dBm step instead of +8.4 degrees at -9 dBm, which takes 6.5 dB off IM3. Past
that the capacitors overcorrect (-9.6 degrees at 0 dBm), and the gate network detunes
so far that the drive section compresses by 3.5 dB at 0 dBm instead of about 2 dB,
which brings P1dB in by 1.4 dB at tt and 1.7 dB at ff_cold, where the cells' expansion
(1.3 dB) no longer covers it. At ss_cold the capacitors' threshold is highest, so they
take hold late: the phase hump is only cut from +17 to +9.5 degrees, and IM3 gains
1.1 dB. A compensation whose threshold tracks the cells' own (for example a capacitor
made of the cells' device biased from VG) would be the next step, possibly with a
milder version of attempt B.

### Outcome

None of the three meets the row at every corner while every locked row holds, so the
design keeps its committed interstage and gates, and im3 stays printed as unmet. Its
figure in the sign-off run is that of the committed design (worst at ss_hot). The best
of the attempts is B, -27.1 dBc at its worst corner (ss_hot), which leaves P1dB at
ss_hot 0.03 dB above its limit and the hv peak at ff_cold 0.04 V below its rating; that
margin is too small to sign. In the high mode (1.15 x) the committed design gives
-30.0 dBc at tt and -26.4 dBc at ss_hot on the model (make modes).

## Two-tone IM3 read 1.3 dB high at the RF benches' tolerance

The first two-tone runs used the pa bench's settings, the trapezoidal rule at reltol
1e-4 with steps of up to 30 ps. The truncation-error control then shortened the steps
with the envelope, the rule's small gain error followed the envelope, and the
transistors' IM3 read 1.3 dB above finer runs. Fix: the two-tone run takes reltol 1e-3
with a fixed maximum step of 20 ps, where the steps stay at the maximum; IM3 then came
within 0.09 dB of runs at 5 and 10 ps at tt and ss_hot.

## pa bench found no P1dB in the low mode

In the low mode (0.5 x) the cells run near class B and the driver at half its bias, so
the gain rises with drive. At tt and ss_hot it never fell 1 dB below its small-signal
value up to +8 dBm of drive, and the bench stopped before it wrote its steps, so `make
modes` had no table for those runs. Fix: the bench writes its steps and each supply's
current before it takes P1dB, and the datasheet gives such a mode its output at the
last step instead. No row judges P1dB outside the nominal mode.

## CI over its new budget of 72 CPU-minutes

With the power modes' rows, the two-tone bench and the uplinks (whose tables made the pa
bench sweep 7 dB past compression), two clean-clone CI runs took 74.1 CPU-minutes (commit
8e22369, four jobs, 1513 s) and 74.4 (commit 56b31ba, three jobs, 1802 s) against 72.
By the run folders' times the pa bench with its planted fault, its crossings and the
two-tone bench's tables took about 40% of the simulation, the cal bench 18% and the
hold bench 8%. Three jobs instead of four left the CPU time where it was.

Tried and kept out: the cal deck at a charge tolerance of 1e-13 took 11% fewer
iterations, but 9 of the 21 runs at ff_cold then ended one code away (the nominal run
at code 17, 2.48% from target, instead of 16 and 0.14%), so the compare node's small
charges need ngspice's own 1e-14. The pa bench at reltol 2e-4 took 24% less time and
moved P1dB by 0.08 dB and the small-signal gain by 0.09 dB. Gmin stepping in the hold
bench's search took longer with any other step count.

Partial fix: the pa bench stops 6 dB past compression, where the uplinks' figures at
every corner came out the same as at 7 dB (and 5 dB left LTE-M at ff_cold without one),
and each mode's nominal DC search runs at its own corner only. The next clean-clone run
(commit 317e95e, four jobs) took 76.5 CPU-minutes and 1565 s, so the machine's own
spread hides a saving of this size.

Fix: the planted fault on the combiner's series capacitor had been caught by P1dB, so
signoff reran the whole pa bench, model and uplinks included, at the four corners
(about 13% of the CI). The sp bench now prints the load at each cell's drains at
1.732 GHz with both cells driven in phase, and the project's row drain_load holds it
within 70 to 105 ohm (80.6 to 92.3 ohm over the corners). The fault raises it to 143 to
186 ohm, so four sp runs of a few seconds now catch it. Its effect on P1dB, on the
transistors and on the model, is unchanged and recorded in the README. The clean-clone
run of that change (commit 0563c7f) took 73.1 CPU-minutes and 1365 s, 1.1 over the
budget, which stays missed after these three attempts (three jobs, the shorter sweep
with fewer rows, the fault on a short bench); 73.1 is its best figure.

## Rollett K below 1 once each drawn cascode PCell was simulated as a device

The kit's sg13_hv_nmos adds a gate resistance (RGO, 35 ohm) and a bulk
resistance (about 333 ohm for 6 um fingers) once per device instance, whatever
its finger count. layout/pa_core_netlist.py folded all 140 hv fingers of a cell
side into one device, and spice/pa_core.sp wrote each cascode side as one, so
every bench put about 35 ohm in series with the cascode gates that the drawn
circuit (four 35-finger PCells a side on one strapped bus) does not have. The
neutralization had been centred on that netlist, so the cells' stability rested
on the model's resistance. With one hv device per drawn PCell (the netlist the
benches now simulate) the sp bench gave K = -4.56 at ss_hot and -8.45 at ss_cold
in the nominal mode, -8.13 and -10.40 in the high mode, with the output's
negative resistance near 1.725 GHz; on Magic's own netlist, one device a finger
(new bench sp_fingers), K was 13.3 at tt and -7.90 at ss_cold (commit e170846,
schematic blocks, extracted core).

Fix: the circuit now damps the cascode gate network with drawn resistance. Each
unit's hv gate plate reaches its side's gate bus through two stubs, each through
a 200 ohm rppd (w = 1 um, l = 0.5 um), 25 ohm a side. Tried in scratch copies of
the extraction with the resistors added (sp bench at ss_cold and ff_cold in every
mode, where K is least; pa bench at ss_hot and ff_cold):

| Gate resistance a side | Neutralization plate | Coupling plate | Least K (corner, mode) | P1dB ss_hot / ff_cold |
|---|---|---|---|---|
| 35 ohm | 13.15 um | 45 um | 6.46 (ss_cold, high) | 15.72 / 15.57 dBm |
| 35 ohm | 13.15 um | 40 um | not run | 15.51 / 16.43 dBm |
| 21 ohm | 13.15 um | 45 um | -2.25 (ss_cold, high) | not run |
| 25 ohm | 13.15 um | 45 um | 0.10 (ss_cold, high) | not run |
| 25 ohm | 12.5 um | 45 um | 9.56 (ff_cold, high) | 16.61 / 16.04 dBm |
| 25 ohm | 12.5 um | 42 um | 9.00 (ff_cold, high) | 16.53 / 16.56 dBm |
| 25 ohm | 12.5 um | 40 um | 8.68 (ff_cold, high) | 16.43 / 16.93 dBm |

The resistance takes drive from the cascodes and costs P1dB at ss_hot; a smaller
coupling plate moves P1dB from ss_hot to ff_cold, and 42 um balances the two.
Drawn, the resistors, their plates and stubs gave more K than the scratch copies
(least 23.1 at ff_cold in the high mode with the 12.5 um plate). The
neutralization's window was then measured again on the drawn extraction by
scaling the plate alone, and the plate re-centred on it at 12.1 um:

| Plate area against the 12.1 um plate | K at ff_cold, high mode | K at ss_cold, high mode |
|---|---|---|
| 0.80 | 1.24 | 25.4 |
| 0.85 | 4.58 | 35.1 |
| 0.91 | 8.22 | 50.9 |
| 0.96 | 12.4 | 87.6 |
| 1.00 | 15.8 | 176 |
| 1.07 | 23.1 | 97.3 |
| 1.23 | 62.0 | 4.55 |
| 1.28 | 121 | -2.48 |

K stays above 1 from about 0.80 to 1.25 of the plate's area. With the drawn
resistors and plates, K on the folded netlist is at least 15.8 (ff_cold, high
mode) and on Magic's per-finger netlist at least 33.5 (ff_cold), and P1dB is
at least 16.52 dBm (ss_hot), against 15.98 dBm on the old netlist (pa and sp
benches of the drawn core, schematic blocks; the CI run of commit 214a549 gives
the same figures).

The pa bench was also run once on Magic's per-finger netlist, in a scratch copy
that took it as the extraction, at ss_hot and ss_cold (commit 214a549; the
model's section did not finish within the bench's 15 minutes, so only the
transistors' figures exist). It gives P1dB 17.95 and 18.36 dBm, PAE at P1dB 26.6
and 29.8%, gain at back-off 16.63 and 20.12 dB, and across two terminals of a
cell's lv device 1.52 and 1.32 V at the P1dB step (1.88 and 1.66 V 3 dB above
it), against 16.52 and 17.09 dBm and 1.19 and 1.17 V on the folded netlist. The
per-finger netlist's gain rises by about 2 dB with drive at ss_hot before it
compresses, so its P1dB step lies 2.2 dB higher in drive. The two netlists
differ only in how many devices carry the kit's per-device gate and bulk
resistances, so the large-signal figures carry that much model uncertainty; the
rows judge the folded netlist, one device per drawn PCell.

## TopMetal2 return 4.2 um below the ground plane

The core's vss return (16 um of TopMetal2 below the ring, joined to the 29 um
plane by a 12 um riser at each end) ran 4.2 um below the plane over 600 um. The
kit's rule TM2.bR asks 5 um between TopMetal2 lines where one is wider than 5 um
and they run side by side for more than 50 um. The kit's KLayout deck, as the
sign-off runs it, measures the separation between TopMetal2 and its wide parts
with KLayout's default shielding, under which two lines that are both wide give
no marker, and the sign-off's DRC passed the core (clean-clone CI of commit
3aec899). Measured without shielding, the slot gave one pair of edges 4.2 um
apart at (0, -30) over 599.8 um.

Fix: the return moved down to keep 5.2 um (layout/pa_core.py), and
layout/tm2_space.py measures the rule without shielding after every `make
layout` and stops on a marker. On the redrawn core it finds none, and the kit's
deck run in full with its recommended rules (run_drc.py, no density) finds no
violation. Only the extraction's capacitances to vss moved, by at most 0.5%.

## Open

- The neutralization window on the extraction is 0.80 to 1.25 of the plates'
  area in the high mode, the mode with the least K (above).
- The CI's CPU time moves with the machine: 74.1, 74.4, 76.5 and 73.1 CPU-minutes in
  four clean-clone runs against the budget of 72 (CI over its new budget of 72
  CPU-minutes, above), 70.4 and 74.8 for commit f5f8056, then 41.1 for commit 214a549,
  which added the per-finger stability bench and took no work away. Before the power
  modes it took 60.2 to 66.1 against 65. On this machine the same work has taken up to
  1.7 times as long from one hour to the next, so a run's CPU time shows the machine as
  much as the project.
- Through the model of the calibration loop (doc/model.md, 1000 draws at each
  corner with the spread of base and step from the cal bench's runs at commit
  214a549), 3999 of 4000 draws end within 10%, the worst at 10.20% (tt); the 84
  transistor runs reach 5.84%. With the cal runs of commit a7d0aa6 all 4000 ended
  within 10% (worst 8.40%). The spread of base and step comes from 20 fixed-seed
  samples, and which devices take which draws moves it: one extra hv device ahead of
  the cells, with no other change, took the held cells' sigma at tt from 2.53% to
  4.45% (scratch uncal runs on the netlists of commit f5f8056). The commit 214a549
  adds hv devices to the core, so its samples are such another set of draws.
- IM3 at 10 dB back-off, a stretch row, is missed: -24.4 dBc (ss_hot) to -26.9 dBc
  (tt) on the model, -31.9 dBc at ff_cold (CI run of commit 214a549). Three attempts
  are recorded above (IM3 at 10 dB back-off: three attempts), made before the cascode
  gate resistors; the best, B, reached -27.1 dBc at its worst corner with too little
  P1dB margin to sign. The model's IM3 comes mostly from the drive section's AM-PM,
  the cells' input capacitance changing under drive, and the two-tone bench finds the
  transistors within 0.5 dB of it.
- At the crossing ff_hot_low the low mode's compare trip is 2.99% above its target,
  against the 0 to 3% that trip_offset_modes holds at the four corners (log of `make
  crossings` at commit 214a549, nominal run); no CI row judges that crossing in that
  mode.
- The sensor's own random trip error is 0.7% sigma at tt over 20 samples (trip
  bench with samples, scratch configuration), within the 2% booked for the
  sensor and the comparator.
- Driven 3 dB above the P1dB input into a 3:1 load (`make rugged-overdrive` at
  commit 214a549), the cells' lv devices reach 1.575 V at ff_cold (load phase 45
  degrees), the driver's 1.606 V at ff_cold (90 degrees), and the hv cascodes 3.741 V
  at ff_cold (270 degrees) and 3.626 V at tt. The driver's lv figure and both hv
  figures are above the 1.6 V and 3.6 V that rugged_lv and rugged_hv hold at the P1dB
  input; the lv figures are below the lv devices' 2.0 V breakdown. No row judges that
  drive. The figures of every corner are in doc/datasheet_rugged.csv.
