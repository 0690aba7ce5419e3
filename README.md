# duitap

duitap is a differential class-AB CMOS power amplifier IP for the transmitter of a
1.732 GHz cellular IoT radio on IHP SG13G2. A lumped balun splits the 50 ohm input
into an inductively loaded sg13_lv driver. A lumped interstage transformer feeds two
cascode power cells, and a lumped series-combining transformer adds their outputs into
the 50 ohm load. Each cell side is an sg13_lv common-source device under an sg13_hv
cascode whose gate follows the lv gate through a coupling capacitor and a series
resistor, and is neutralized from the other side's drain. At reset, with the RF off, a 5-bit SAR sets one gate-bias
code for both cells so that a 1:4 cascode replica of a cell draws its share of
490 x IREF. Because the replica is a slice of the cell stack, the calibrated code
tracks process, supply, temperature and the cascode's drain-voltage effects. The cells'
gates are biased from a diode with a cascode of their own kind, whose current a loop
on VDD_PA holds at the DAC's, so the cells keep their current when the temperature or
the supplies move after calibration.

```
           balun        driver        interstage         pa_core                 combiner
RFIN --> 1:n --+--> [ drv CS pair ] --> 1:m:m --+--> [ cell A: lv CS + hv cascode ] --> P_A --+ S_A + S_B
               |     VDD 1.2 V          tap VDD  +--> [ cell B: lv CS + hv cascode ] --> P_B --+ in series --> RFOUT
               vg_drv                    vg_a, vg_b <-- R_iso <-- VG <-- bias loop <-- cascoded diode, I_DAC <-- CODE[4:0]
                                             replica (1:4) --> sensor --> comp --> CMP --> cal logic (SAR)
                                                                               <-- STROBE <--+    CLK, RST_N, MODE, DONE
```

## Results

Every figure below comes from `signoff run` on each configuration in signoff/, as the
CI (`bash .ci/run` from a fresh clone, which runs `make test`) ran it on commit 5ef93fa;
all three end in SIGNOFF PASS. Every figure is in the nominal mode (MODE = 00) unless a
row names another mode. Every bench
simulates the drawn power core as extracted (capacitance only, each drawn PCell one
device, see Layout) together
with the schematics of the other blocks and the passives. The corners are tt (1.8 V
and 1.2 V, 27 C), ss_hot (1.7 V and 1.14 V, 85 C), ss_cold (1.7 V and 1.14 V, -40 C)
and ff_cold (1.9 V and 1.26 V, -40 C). The limits are the specification's. Every
locked row is met. The stretch row on IM3 is not, and is printed with its figure.

| Figure | tt | Worst corner | Limit | Bench |
|---|---|---|---|---|
| Output P1dB, extracted core | 17.31 dBm | 16.52 dBm (ss_hot) | at least 15 dBm | pa |
| PAE at P1dB, extracted core | 24.9% | 22.5% (ss_hot) | at least 15% | pa |
| Transducer gain, 10 dB back-off | 19.23 dB | 16.81 dB (ss_hot) | at least 15 dB | pa |
| Cell current error after calibration, 84 runs | 0.24% | 5.84% (ss_hot sample 9) | within 10% | cal |
| Calibration time | 42.9 cycles | 42.9 cycles (every corner) | at most 64 | cal |
| Least Rollett K, 0.1 to 6 GHz | 57.7 | 19.1 (ff_cold) | above 1 | sp |
| Quiescent power | 91.5 mW | | at most 100 mW at tt | cal |
| Gain at -15 dBm, whole circuit with its logic | 19.25 dB | 16.70 dB (ss_hot) | at least 15 dB | top |
| Phase margin of the sensor's level-shifter loop | 151.1 deg | 114.3 deg (ss_cold) | at least 45 deg | loop |
| S11 at 1.732 GHz (stretch) | -14.31 dB | -13.19 dB (ss_cold) | below -10 dB | sp |
| IM3 at 10 dB back-off (stretch), model | -26.9 dBc | -24.4 dBc (ss_hot), not met | below -30 dBc | pa |
| Model against transistors on P1dB | 0.03 dB | 0.05 dB (ff_cold) | within 0.5 dB | pa |
| Logic bench failures (310 cases) | 0 | | 0 | logic |
| Unknown outputs after reset | 0 | | 0 | logic |
| Setup slack of the routed logic, slow and fast | 29.57 ns | | at least 0 | flow |
| Hold slack of the routed logic, slow and fast | 0.127 ns | | at least 0 | flow |
| Detailed-route violations | 0 | | 0 | flow |

The project's own rows guard the fixes of its design review. Rows with samples give
the nominal run at tt and the worst of the nominal runs and 20 samples at each corner.

| Figure | tt | Worst corner | Limit | Bench |
|---|---|---|---|---|
| Calibrated code | 16 | 12 to 21 over the samples (16 at every corner) | 1 to 30 | cal |
| Odd mode (A against B) at the drains, least resistance at a resonance | 10.67 ohm | 10.57 ohm (ss_cold) | above 0 | sp |
| A's common mode against B's at the drains | 17.69 ohm | 16.88 ohm (ss_cold) | above 0 | sp |
| All four drains in phase | 9.55 ohm | 8.89 ohm (ss_cold) | above 0 | sp |
| A against B at the gates | 11.58 ohm | 11.10 ohm (ss_hot) | above 0 | sp |
| A's gate common mode against B's | 5.33 ohm | 5.08 ohm (ff_cold) | above 0 | sp |
| All four gates in phase | 4.20 ohm | 3.92 ohm (ff_cold) | above 0 | sp |
| Driver gates in phase | 3.10 ohm | 3.03 ohm (ss_hot) | above 0 | sp |
| Driver drains in phase | 1.57 ohm | 0.38 ohm (ss_hot) | above 0 | sp |
| Load at each cell's drains at 1.732 GHz, both cells in phase, quiescent | 85.3 ohm | 79.8 ohm (ss_hot; 94.9 ohm at ff_cold) | 70 to 105 ohm | sp |
| Least Rollett K, 0.1 to 6 GHz, with the core as Magic extracts it, one device a finger (kfactor_fingers) | 92.2 | 33.5 (ff_cold) | above 1 | sp_fingers |
| Driver lv peak at the P1dB step | 1.449 V | 1.449 V (tt) | at most 1.6 V | pa |
| Cell lv peak at the P1dB step | 1.151 V | 1.276 V (ff_cold) | at most 1.6 V | pa |
| Cell hv peak at the P1dB step | 3.252 V | 3.417 V (ff_cold) | at most 3.6 V | pa |
| lv peak into a 3:1 load at eight phases, P1dB input | | 1.505 V (ff_cold, judged there only) | at most 1.6 V | rugged |
| hv peak into a 3:1 load at eight phases, P1dB input | | 3.468 V (ff_cold, judged there only) | at most 3.6 V | rugged |
| Core metal's average current against its limit, 3 dB above P1dB (em_ratio) | 0.658 | 0.658 (tt, lv drain track on Metal3) | at most 1 | pa |
| Compare trip over target | 1.16% | 0.89% (ss_cold; 1.36% at ff_cold) | 0 to 3% | trip |
| VDD_PA less the replica's hv drain at the trip | 0.182 V | 0.204 V (ss_hot) | at most 0.3 V | trip |
| Cell error with the code held, corner and eight vertices of temperature and supplies (hold_iq) | 0.62% | 7.53% (ss_cold sample 4) | at most 10% | hold |
| Least headroom of the DAC's switched-on sinks, their cascode, the VG driver and the diode's cascode, code held | 0.359 V | 0.262 V (ss_hot) | at least 0.2 V | hold |
| Phase margin of the gate-bias loop, worst of the calibrated code and codes 0 and 31 | 62.2 deg | 62.0 deg (ss_hot) | at least 45 deg | loop |
| lv peak of the bias path at power-up | 1.359 V | 1.480 V (ff_cold) | at most 1.6 V | loop |
| VG after power-up against its operating point | 0.0002 mV | 0.0003 mV (ff_cold) | at most 1 mV | loop |
| Core's matching, replica against cells, nominal (pa_core.toml) | 0.26% | 0.28% (ss_hot) | at most 1% | core |
| Core's matching over 20 samples (pa_core.toml) | | 5.33% (ss_cold sample 16) | at most 6% | core |
| Logic bench failures on the routed netlist | 0 | | 0 | flow |
| Unknown outputs after reset, routed netlist | 0 | | 0 | flow |
| Model's two-tone IM3 at 10 dB back-off against the transistors' (model_im3_err) | 0.40 dB | 0.46 dB (ss_hot) | at most 2 dB | twotone |
| Uplinks whose linear power the model finds inside its tables | 2 | 2 (every corner) | at least 2 | pa |

The pa bench also prints the largest voltage across any two terminals of each kind of
device at the drive step at or above P1dB, and at the step 3 dB above it. The second
set is not judged; it shows the margin when the IP is overdriven.

| Corner | Driver lv, P1dB | Cell lv, P1dB | Cell hv, P1dB | Driver lv, +3 dB | Cell lv, +3 dB | Cell hv, +3 dB |
|---|---|---|---|---|---|---|
| tt | 1.449 V | 1.151 V | 3.252 V | 1.538 V | 1.348 V | 3.361 V |
| ss_hot | 1.396 V | 1.187 V | 2.905 V | 1.480 V | 1.394 V | 3.001 V |
| ss_cold | 1.370 V | 1.173 V | 3.047 V | 1.449 V | 1.362 V | 3.138 V |
| ff_cold | 1.444 V | 1.276 V | 3.417 V | 1.512 V | 1.378 V | 3.598 V |

Into a 3:1 load, 3 dB above each corner's P1dB input, `make rugged-overdrive` at commit
214a549 (outside CI, doc/datasheet_rugged.csv) gives at most 1.575 V on a cell's lv
device (ff_cold, 45 deg), 1.606 V on the driver's (ff_cold, 90 deg) and 3.741 V from an
hv drain to ground (ff_cold, 270 deg; 3.626 V at tt). No row applies there; the hv
figures are above the 3.6 V that rugged_hv holds at the P1dB input.

With the code held (hold bench of the same run), each cell's worst error over the
corner and the eight vertices of -40 and 85 C, 1.7 and 1.9 V of VDD_PA and 1.14 and
1.26 V of VDD is 0.62% at tt, 1.15% at ss_hot and ss_cold and 0.84% at ff_cold in the
nominal runs, and over the 20 samples 5.95% (tt), 5.26% (ss_hot), 7.53% (ss_cold) and
6.87% (ff_cold). A run's error moves from its value at the corner by at most 2.0% over
the box; the rest is the mismatch that the calibration left.

The cal bench also prints the lv drain voltages of the bias diode, the replica and a
cell (0.823 V, 0.833 V and 0.836 V at tt), the DAC's MSB sink VDS (0.444 V at tt) and
the peak of the compare node (1.07 V at tt, below VDD). Over the 84 calibration runs
the cells' current error has a sigma of 2.3 to 2.7% at each corner.

## Setting up

You need the tools below on PATH, with the IHP SG13G2 kit under `$PDK_ROOT`:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
  pending list.
- ngspice 45 with XSPICE and its `ivlng` d_cosim library, and Icarus Verilog.
- KLayout with the kit's technology (`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`), for the
  power core's layout.
- Yosys (with read_slang built in), OpenROAD and the kit's stock OpenROAD-flow-scripts
  under `$FLOW_HOME`, for the calibration logic's flow.
- Python 3 with venv. The Makefile installs numpy, scipy, scikit-rf, matplotlib and
  pytest into `.venv`.

Then run:

```
make top     # the whole circuit at tt: calibration by the logic, then RF; prints its figures
make test    # everything that CI runs: the pytest suite and signoff run on every configuration
```

`make cal`, `make pa` and `make sp` run one bench at tt, `make logic` runs the logic's
bench and reset test, `make flow` takes the logic through OpenROAD into build/flow,
`make layout` draws the power
core, `make netlist` extracts it for the benches and `make crossings` runs the shortest
benches at the crossings of the ranges (outside CI). CI runs signoff with four jobs
(`SIGNOFF_JOBS`), because on an 8-core virtual machine eight ngspice runs at once took
23% more CPU time each than one alone.

The CI's budget is 72 CPU-minutes. The clean-clone run (`bash .ci/run` with ../shared
beside it) of commit 5ef93fa took 54.4 CPU-minutes, user and system time together, and
1015 s of wall time. It runs the same benches as the run of commit 214a549, which took
41.1 CPU-minutes and 799 s, and eight more pytest cases, which start KLayout 16 times
in about 34 s. The machine's speed is not fixed (a run's CPU time has moved by up to 1.7
times from one hour to the next); earlier sessions' runs of nearly the same benches took
70.4 to 76.5 CPU-minutes (commits 8e22369 to f5f8056, doc/failures.md, CI over its new
budget of 72 CPU-minutes). Before the
model, the logic's benches and the flow were added, the CI of commit 9382f51 took 839 s
and 38.6 CPU-minutes.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RFIN | in | RF, 50 ohm | single-ended input at 1.732 GHz |
| RFOUT | out | RF, 50 ohm | single-ended output of the series combiner |
| VDD_PA | supply | 1.7 to 1.9 V | combiner taps, cascode gates, replica and sensor |
| VDD | supply | 1.14 to 1.26 V | driver, DAC, comparator, logic |
| VSS | ground | 0 V | common ground |
| IREF | in | 20 uA | reference current, sunk by two stacked on-chip lv diodes; the pin sits at 0.78 to 1.01 V over process and temperature |
| CLK | in | 1.2 V CMOS | 26 MHz reference clock |
| RST_N | in | 1.2 V CMOS | active-low reset; calibration starts at its release |
| MODE[1:0] | in | 1.2 V CMOS | power mode: 00 nominal, 01 high (1.15 x), 10 low (0.5 x), 11 mid (0.65 x) cell current |
| DONE | out | 1.2 V CMOS | high once the code is set |
| CODE[4:0] | out | 1.2 V CMOS | calibrated code, for test |

Release RST_N only after both supplies and IREF have settled. The cascode gates settle
through 5.2 kohm and 3 pF (about 16 ns), well inside the seven clock cycles that each
trial bit waits.

MODE[1:0] is a static strap and must be set before you release RST_N. The logic loads
it at the clock edges that follow the release and holds it until the next reset, which
returns the nominal mode.

## Blocks

| Block | File | Content |
|---|---|---|
| drv | spice/drv.sp | lv CS pair at about 21 mA a side, 100 ohm gate termination split to the bias, gate bias from 8 x IREF, half of it behind bias_full |
| pa_core | spice/pa_core.sp | cells A and B (140 fingers a side, as four 35-finger units), driven and neutralized hv cascodes with 25 ohm of drawn gate resistance a side, 1:4 replica, 6-finger bias diode under an hv cascode of the cells' finger, R_iso, bypasses |
| dac | spice/dac.sp | stacked IREF diodes, the mode-scaled copy of IREF and its diode mref, NMOS sinks on mref (130 uA base, 5 uA LSB in the nominal mode) under a cascode and an hv guard, and the bias loop: the diode's PMOS mirror onto the compare node, the VG driver, its Miller compensation and a start-up clamp |
| sensor | spice/sensor.sp | level-shifted hv PMOS mirror of the replica (255:10), fold into VDD, 5 x mref reference |
| comp | spice/comp.sp | PMOS-input StrongARM with input isolation, SR latch |
| cal logic | rtl/duitap_cal.sv | SAR, DONE at cycle 43, and the mode flops behind bias_full (not MODE[1]) and bias_plus (MODE[0]); spice/cal_logic.sp runs it under d_cosim |
| top | spice/duitap.sp | duitap_analog (blocks, passives and wire-load estimates) and duitap (with the logic) |
| passives | passives/*.sp | pi-network balun, interstage and combiner, drain-route estimate |

The code is found bit by bit from the MSB. Each trial bit waits 7 clock cycles and the
comparator is strobed in the eighth. The sensor's mirror ratio puts the compare trip
half an LSB above 490 x IREF / 4 in the replica, so the final current lies within half
an LSB of 490 x IREF (each cell is 9.8 mA at 20 uA). The replica stays on after DONE,
because it shares the cells' cascode gate line.

The bias diode has an hv cascode of the cells' own finger on their cascode gate line,
so its lv drain sits where the cells' and the replica's do and moves with VDD_PA as
theirs do. Its stack draws its current from an lv PMOS diode on VDD_PA, whose 1:1 copy
meets the DAC's sinks at a compare node. An lv PMOS at the mirror's density drives VG
from that node through an hv cascode, against a 10 x IREF sink, which holds the compare
node at the mirror input's voltage, so the copy is exact and the diode carries the DAC's
current. The loop is compensated by 12.7 pF with a 520 ohm zero from VG to the compare
node. The DAC's sinks take their gate from mref, the mode-scaled copy of IREF (see Power
modes), and sit near its VDS under a cascode whose gate is a second diode stacked on
the IREF diode, so neither VDD nor VDD_PA moves their current.
Two stacked diodes clamp VG near 1.2 V while the loop cannot close at power-up, and an
hv guard keeps the compare node's swing to VDD_PA off the sinks' lv cascode.

## Power modes

MODE[1:0] chooses the cells' calibrated current:

| MODE | Mode | Cell target | Driver bias |
|---|---|---|---|
| 00 | nominal | 490 x IREF (9.8 mA) | full |
| 01 | high | 1.15 x nominal | full |
| 10 | low | 0.5 x nominal | half |
| 11 | mid | 0.65 x nominal | half |

The logic turns the mode into two enables, bias_full (MODE[1] low) and bias_plus
(MODE[0] high). In the DAC, 2 um sink fingers on the IREF diode (ten fixed, ten behind
bias_full and three behind bias_plus) make one copy of IREF scaled by the mode, which a
cascoded PMOS pair on VDD returns into the copy's own diode, mref. Every current of the
calibration comes from mref: the DAC's base and LSB and the sensor's reference, its
cascode reference and its follower's bias. The trip's half-LSB offset and the LSB then
scale with the target, and the code stays near 16 in every mode. The driver's 8 x IREF
sink is split in halves, one behind bias_full, so the driver draws half its current in
the low and mid modes. It keeps its full bias in the high mode, which keeps the
quiescent power within 100 mW at tt there.

Every row of the specification is judged in the nominal mode. In each other mode the
project judges the calibrated error and the code (DC search, 20 samples) at that mode's
worst corner, the trip and the replica's headroom at every corner, the quiescent power
and the logic's calibration at tt, Rollett K at ff_cold and the bias loop's phase margin
in the high mode at ss_hot. `make modes` runs the logic's calibration with its samples,
the trip, sp, loop and pa benches in every mode over every corner, and the datasheet
tabulates it.

In the CI run named under Results, the other modes gave:

| Row | High (01) | Low (10) | Mid (11) | Limit |
|---|---|---|---|---|
| Calibrated error, DC search, 20 samples at the mode's corner | 4.91% (tt) | 8.87% (ff_cold) | 7.63% (ss_cold) | at most 10% |
| Calibrated error, DC search, nominal run at that corner | 0.86% | 1.57% | 0.63% | at most 10% |
| Code over those samples | 14 to 20 | 12 to 20 | 13 to 21 | 1 to 30 |
| Calibrated error after the logic's calibration, tt | 0.83% | 0.71% | 1.80% | at most 10% |
| Quiescent power, tt | 97.4 mW | 48.9 mW | 55.4 mW | at most 100 mW |
| Compare trip over target, four corners | 0.85 to 1.30% | 1.74 to 2.65% | 1.35 to 2.14% | 0 to 3% |
| VDD_PA less the replica's hv drain, four corners | at most 0.230 V | at most 0.116 V | at most 0.143 V | at most 0.3 V |
| Least Rollett K, ff_cold | 15.8 | 57.9 | 45.3 | above 1 |
| Phase margin of the gate-bias loop, ss_hot | 61.2 deg | | | at least 45 deg |

`make modes` (doc/datasheet_modes.csv, commit 214a549) calibrates by the logic in every
mode, corner and sample: the largest errors are 5.86% (high), 8.44% (low) and 7.67%
(mid), against 5.84% in the nominal mode. The high mode's P1dB is 0.6 to 1.0 dB lower
than the nominal mode's, because its small-signal gain is higher, and its IM3 at 10 dB
back-off is -30.6 dBc at tt (model). In the low mode the cells run near class B and the
gain rises with drive, so at tt, ss_hot and ff_cold it never falls 1 dB below its
small-signal value up to +8 dBm of drive, nor in the mid mode at ss_hot. The datasheet gives PAE and the supply currents at 0 and
10 dBm of output in every mode and corner.

## Layout of the power core

layout/pa_core.py draws pa_core with KLayout from the kit's PCells (`make layout` writes
build/layout/pa_core.gds, 655 um by 224 um). The cell devices sit in one row of
35-finger units, each an lv PCell under an hv PCell, in the order
B- B+ A+ A- A- A+ B+ B- R R A- A+ B+ B- B- B+ A+ A- between two dummies, so A+, A-,
B+ and B- each have their centroid on the replica pair (R) at the centre. Each replica
unit's lv fingers are two PCells (18 and 17 fingers, mirrored about the centre), so the
replica is four devices as a cell side is. The bias diode and its hv cascode sit under
the replica pair. The lv gate buses run on Metal3 below the diode, the drains leave on
TopMetal2 above the row, and each cascode gate has its own Metal4 bus. Each unit's hv
gate plate reaches that bus through two stubs, each through a 200 ohm rppd (w = 1 um,
l = 0.5 um) above the substrate ring, so that every side has 25 ohm in series with
its cascode gates, drawn rather than left to the kit's model. The coupling and
neutralization plates of cell A sit at the left end and those of cell B at the right
end, mirrored, and the four cascode-gate bypass plates sit above the centre.

Every source and drain strip has a Via1 column along its whole finger and a 0.29 um
Metal2 strap over it, because the kit's 0.16 um Metal1 strip alone carries only half of
an inner strip's current at P1dB. The lv drains and hv sources meet in a Metal2 plate
between the two devices, the lv sources go down through a cut stack on each strap to a
Metal5 island under the unit, and the islands are joined only by TopMetal1 and TopMetal2,
which return the ground current to the row's two ends, where two 12 um risers join the
plane to a 16 um TopMetal2 return that runs 5.2 um below it and holds the vss port. The
kit's rule TM2.bR asks 5 um there, beside a TopMetal2 line wider than 5 um over a run of
more than 50 um, and its deck, as the sign-off runs it, does not report two wide lines
that face each other; `make layout` therefore measures the rule on the drawn core with
layout/tm2_space.py and stops on a marker (tests/test_tm2_space.py holds its known
answers). The layout script writes the
width or cut count of every such path to build/layout/pa_core_em.json, and the pa bench
judges them against the kit's average current limits (row em_ratio).

![pa_core](doc/pa_core_layout.png)

signoff/pa_core.toml runs DRC, LVS and Magic's extraction of the core, and its own rows:
the core bench sets the replica to 490 x IREF / 4 and reports each cell's quiescent
current against four times the replica's, on the nominal runs (systematic error, at
most 1%) and over 20 mismatch samples at each corner (at most 6%, the replica's share
of the calibration's window). Magic writes every finger as a device of its own, so
`make netlist` (layout/pa_core_netlist.py) folds the lv fingers of each drawn unit into
one multi-finger device, the replica's by the counts in layout/pa_core_fingers.py, and
the hv fingers of each drawn unit into one as well, keeps every wiring capacitance and
names the inner nets as the schematic does. Each drawn PCell is thus one device, as in
the schematic: the kit draws one length offset per device, so the lv units keep their
own mismatch, and its model adds a gate and a bulk resistance once per device, so a
device that merged several PCells would carry more of both than the drawn ones have. The same command also writes Magic's own
netlist, one device a finger (build/layout/pa_core_fingers.spice), on which the
sp_fingers bench judges K again (row kfactor_fingers). Note
that the extraction holds no wire resistance. The drain routes' resistance is in the
benches' drain-route estimate (passives/droute.sp), and one-off resistance extractions
are recorded in doc/failures.md.

## Benches

| Bench | Form | Prints |
|---|---|---|
| cal | deck: whole circuit with the SAR under d_cosim, RF off, stopped 100 ns after DONE | iq_err_pct, cycles, pq_mw, code, lv drain voltages, compare-node peak, the bias path's headroom |
| top | deck: reset, calibration, then RF at -15 dBm available | gain_db, idle output power and drain swing during calibration |
| pa | command: DC trim search as the SAR decides, then one transient with stepped drive from -27 dBm, paused after each step and ended 7 dB past compression or at +8 dBm; then the cells alone, fed through the interstage, stepped through the same gate amplitudes, and the model of both sections, through which the two uplinks run | p1db_dbm, pae_p1db_pct, gain_bo10_db, each stage's compression at P1dB, peak device voltages at P1dB and 3 dB above, em_ratio, model_p1db_dbm, model_err_db, model_im3_dbc, plin_ltem_dbm, plin_nbiot_dbm, uplink_figures; each supply's current at every step in pa_supply.csv |
| twotone | command: trim search, the pa bench's stepped sweep to 2 dB past compression and its cells-alone sweep, from which the model finds the drive for two tones 10 MHz apart at 10 dB back-off; then those tones through the whole chain, starting from an envelope null, 25 ns to settle and two beat periods measured by a least-squares fit of the tones and their products | im3_dbc (worse product against the weaker tone), model_im3_dbc, model_im3_err_db, im3_period1_dbc and im3_period2_dbc, tone_in_dbm, tone_out_dbm, model_tone_out_dbm |
| sp | command: trim search, S-parameters from 0.1 to 6 GHz, mode probes to 20 GHz, and the load at each cell's drains at 1.732 GHz | k_min, mu_min, s11_db, odd, common and in-phase mode margins, drain_load_ohm and drain_load_deg |
| sp_fingers | command: benches/sp.py --core with Magic's per-finger netlist of the core swapped in; trim search and S-parameters from 0.1 to 6 GHz | k_min, mu_min, s11_db, s21_db |
| rugged | command: trim search, the pa bench's stepped sweep into 50 ohm to just past compression, then a 30 ns transient at that P1dB input into each of eight phases of a 3:1 load (a resistor to ground, RFOUT's DC path, with an inductor or a capacitor across it), measured over its last 17 cycles; `RUGGED_OVERDRIVE_DB` raises the drive | rugged_lv_v, rugged_lv_cell_v, rugged_lv_driver_v, rugged_hv_v and the phase of each, rugged_residual_db (the output left after its mean and first seven harmonics, against the fundamental) |
| hold | command: the analog part without the driver, its balun and the comparator, which carry no DC into the bias; trim search, then the code held while the temperature, VDD_PA and VDD move together to the eight vertices of their ranges, an operating point at each, in the same run and mismatch sample | hold_err_pct, each cell's error at the corner, its drift and its worst, the bias path's headroom |
| trip | deck: DC sweep of the replica current into the sensor | trip_offset_pct, rep_headroom_v |
| loop | command: trim search, then each loop's gain by double injection at a gate in a renamed copy of its block: the sensor's level shifter at its follower, the bias loop at the bias diode at the calibrated code and at codes 0 and 31; then a 1.5 us power-up from zero with the supplies and IREF ramped in 20 ns | pm_deg, ugf_mhz, dc_gain_db, bias_pm_deg (the least of the three codes), startup_lv_peak_v, startup_vg_err_mv, startup_settle_ns |
| core | deck (signoff/pa_core.toml): the replica set to 490 x IREF / 4 by operating points, its drain held where the sensor holds it, nominal and over 20 mismatch samples | match_err_pct |
| logic | command: Icarus self-checking bench of the SAR around a model of the analog loop (310 cases, each in a drawn mode, with MODE moved during the search and after DONE) and a reset test from an unknown power-up state, with MODE unknown and then at each value | failures, x_outputs |
| flow | command: the kit's OpenROAD flow on the calibration logic (flow/), OpenSTA at the slow and fast corners, and the logic bench and reset test on the routed netlist | setup_slack_ns, hold_slack_ns, route_violations, gate_failures, gate_x_outputs |

The command benches hold the code and strobe pins with DC sources, since the code does
not change during their runs. duitap/measure.py turns the records into figures
(fundamental over whole cycles, the lines of a two-tone record by least squares, P1dB
against the sweep's own small-signal gain, PAE with the available source power, Rollett
K and mu with scikit-rf, mode margins). Its tests are in tests/.

## Model

duitap/model.py is the complex-baseband model: two AM-AM and AM-PM tables in cascade,
joined at the differential cell-gate voltage. The pa bench takes the first (balun,
driver and interstage, loaded by the cells' gates) from its own sweep of the whole
chain, and the second (cells, drain routes and combiner) from a second sweep in which an
ideal current at the interstage's primary stands in for the driver. That sweep steps
through the chain's own gate amplitudes, so the bias nodes sag under each step as they
do in the chain, and the gates see the secondaries' impedance at the harmonics. The
bench then prints the model's P1dB, its difference from the transistors' P1dB of the
same run, and two-tone IM3 at 10 dB back-off. doc/model.md describes the tables and
holds the long records.

duitap/radio.py gives the radio's view through the same tables. It builds two seeded
uplinks, each filtered to its channel as a transmitter does: LTE-M (SC-FDMA, QPSK on 6
resource blocks, 1.08 MHz in a 1.4 MHz channel) and NB-IoT (12 subcarriers of 15 kHz,
180 kHz in a 200 kHz channel, QPSK). It steps their average output power up in 0.5 dB
from 25 dB below P1dB and reads the E-UTRA adjacent-channel leakage ratio (the channel's
measurement bandwidth against the larger adjacent one, one channel away) and the EVM of
the de-spread QPSK symbols after a least-squares gain per subcarrier. The pa bench prints
`plin_ltem_dbm` and `plin_nbiot_dbm`, the highest average output power up to which ACLR
stays at least 30 dB and EVM at most 17.5% at every lower power too (the user
equipment's limits; in a class-AB stage ACLR need not fall monotonically with power).
The signals' own spectra leave ACLR at 102 dB (LTE-M) and 65 dB (NB-IoT), and their
filters leave 0.17% and 2.2% EVM on the undistorted signals. The NB-IoT figure is a
listed miss of tests/test_radio.py, which asks for under 0.5%: about 10 kHz lie between
the block's edge and the adjacent channel, and no filter that steep settles within the
cyclic prefix.

In the CI run named under Results the model gives:

| Uplink | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LTE-M, plin_ltem_dbm | 15.03 dBm | 9.10 dBm | 14.95 dBm | 13.52 dBm |
| NB-IoT, plin_nbiot_dbm | 13.80 dBm | 4.76 dBm | 5.92 dBm | 12.42 dBm |

At ss_hot the LTE-M ACLR stays within 0.1 dB of 30 dB from about 8 to 13 dBm, so that
figure moves with the signal's seed between those powers (8.5 to 13.6 dBm over nine
seeds); the ACLR and EVM themselves settle within 0.2 dB. doc/datasheet_radio.png
draws the curves.

The figures rest on a memoryless model. The two-tone bench (`twotone`) checks its IM3
against the transistors at the model's own back-off drive.

## Configurations

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/duitap.toml | models | every locked row at the four corners (the logic's and the flow's once, at tt), the project's rows and three planted faults |
| signoff/pa_core.toml | analog | DRC, LVS and extraction of the drawn core, its own row at the four corners and the planted layout fault |
| signoff/crossings.toml | models | the crossings of the ranges where a block once failed, each kept as a row |

`make crossings` runs cal, trip, loop and pa once at each of twelve crossings (skewed
process at both temperature and supply ends, ff hot with low supplies, ss cold with
high supplies, and slow and fast passives against the transistors) and writes
doc/crossings.md. Each case that once failed there is a row of signoff/crossings.toml.
In the run recorded there (commit 214a549, nominal mode) every crossing met every row,
and the code was 16 at all twelve. The closest figures were the replica headroom at
fs_cold_low (0.246 V against 0.3 V), the gate-bias loop's phase margin at ss_hot_bcs (49.7 degrees against 45; ss_hot gives 62.0
degrees, and the best-case resistors and capacitors are the only difference), P1dB at
ss_hot_bcs (15.99 dBm), the driver's lv peak at sf_hot_high (1.538 V) and the cells' hv
peak at sf_cold_high (3.479 V). em_ratio was at most 0.74 (ss_cold_high). The model came
within 0.07 dB of the transistors at every crossing (largest at ss_hot_bcs).
The same run also judged the trip and the replica headroom in the other modes, which
doc/crossings.md does not tabulate: its log gives the low mode's trip at 2.99% against
3% at ff_hot_low and the high mode's headroom at 0.267 V against 0.3 V at fs_hot_low.
signoff/crossings.toml, which CI runs, meets each of its rows.

Four faults are planted by patches in tests/faults/, and the faults checks must find
each: the neutralization plates wired to their own side's drain (Rollett K falls to
-48 to -58), the combiner's series capacitor sized for twice the loop inductance (the load at each
cell's drains rises from 80 to 95 ohm to 141 to 200 ohm, which the sp bench's row
drain_load catches; P1dB falls to 11.3 dBm on the transistors and 11.6 dBm on the model
at ss_hot, in a `signoff sim` run of the pa bench at commit 214a549), the SAR's settle count one short, so that each
trial is strobed a cycle early (the logic bench fails all 310 cases), and one A+ unit
of the layout typed as B+ (LVS fails).

## Documents

- doc/design_review.rst: the findings of each review, their fixes and the rows or runs
  that cover them.
- doc/failures.md: the design failures met so far, their causes and fixes.
- doc/crossings.md: the figures at every crossing, from `make crossings`.
- doc/model.md: the complex-baseband model, its table files and its long records, from
  `make model-records` and `make cal-spread`.
- doc/datasheet.md: the datasheet for users of the IP, filled by `make datasheet` from a
  sign-off run; `make uncal`, `make ra-sweep` and `make rugged-overdrive` make its
  three runs outside CI.
- signoff/pending: every row not met and every part not yet built, with its reason. It
  holds one row of the project's own, kit_deck:TM2.bR, a 'tool:' row for the kit's rule
  on TopMetal2 space beside wide lines, which the sign-off's DRC does not report between
  two wide lines; layout/tm2_space.py stands in for it. Every part is built and every
  locked row is met. CI prints the list at the end.

References are cited by title and section: the MEng thesis on a one-watt CMOS RF power
amplifier for 4G LTE with a series-combining transformer (sections 2.3.3 and 4.2), and
H. Hwang et al., "On Chip Transformer Design for CMOS Power Amplifiers".
