# duitap datasheet

duitap is a differential class-AB CMOS power amplifier for the transmitter of a
1.732 GHz cellular IoT radio on IHP SG13G2. A lumped balun feeds an sg13_lv driver,
and a lumped interstage transformer feeds two cascode power cells (sg13_lv under
sg13_hv) whose outputs are added in series by a combining transformer into 50 ohm.
At reset a 5-bit SAR sets one gate-bias code for both cells, so that a 1:4 cascode
replica of a cell draws its share of 490 x IREF. Each cell then idles at 9.8 mA with
IREF at 20 uA, within the calibration's error at every corner.

Every figure in this datasheet comes from ngspice runs of the transistors. The power
core (pa_core) is simulated as extracted from its layout, with wiring capacitance and
no wire resistance, and every bench adds an estimated 0.15 nH and 0.86 ohm in series
with each cell drain for the inductance and the resistance of the drawn drain route,
its straps and cuts and 150 um of 10 um TopMetal2 to the combiner, which the
extraction omits. The driver, DAC,
sensor, comparator and passives are schematics, and the calibration logic runs as RTL
under d_cosim. The runs and the commits that made them are listed under Runs.

## Using the IP

Connect VDD_PA and VDD, let them settle, and drive 20 uA into IREF. The IREF pin sits
on two stacked lv diodes, at 0.78 to 1.01 V over process and temperature (hold bench), so the source that feeds
it must keep its current up to about 1.05 V. Run CLK at 26 MHz
and hold RST_N low until the supplies and IREF are stable. When you release RST_N,
the logic searches the bias code with the RF off and raises DONE 43 clock cycles
later. Apply the RF drive only after DONE is high. The search compares the replica's
DC current with its target, and it is simulated with the RF off only. The code then
holds until the next reset, and the replica stays on, since it shares its cascode
gate with the cells.

The cells' idle current follows IREF (490 x IREF per cell), so an error in IREF moves
the bias by the same fraction. The cascode gates settle through 5.2 kohm and 3 pF in
about 16 ns, well inside the seven cycles that each trial bit waits.

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VDD_PA (combiner taps, cascode gates, replica, sensor) | 1.7 | 1.8 | 1.9 | V |
| VDD (driver, DAC, comparator, logic) | 1.14 | 1.2 | 1.26 | V |
| Temperature | -40 | 27 | 85 | C |
| IREF, sunk by two stacked on-chip lv diodes | | 20 | | uA |
| CLK | | 26 | | MHz |
| RF carrier | | 1.732 | | GHz |
| Source and load impedance | | 50 | | ohm |

The corners used throughout are the specification's.

| Corner | Process | VDD_PA | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | typical | 1.8 V | 1.2 V | 27 C | typical |
| ss_hot | slow | 1.7 V | 1.14 V | 85 C | wcs |
| ss_cold | slow | 1.7 V | 1.14 V | -40 C | wcs |
| ff_cold | fast | 1.9 V | 1.26 V | -40 C | bcs |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RFIN | in | RF, 50 ohm | single-ended input at 1.732 GHz |
| RFOUT | out | RF, 50 ohm | single-ended output of the series combiner |
| VDD_PA | supply | 1.7 to 1.9 V | combiner taps, cascode gates, replica and sensor |
| VDD | supply | 1.14 to 1.26 V | driver, DAC, comparator, logic |
| VSS | ground | 0 V | common ground |
| IREF | in | 20 uA | reference current, sunk by two stacked on-chip lv diodes at 0.78 to 1.01 V |
| CLK | in | 1.2 V CMOS | 26 MHz reference clock |
| RST_N | in | 1.2 V CMOS | active-low reset; calibration starts at its release |
| DONE | out | 1.2 V CMOS | high once the code is set |
| CODE[4:0] | out | 1.2 V CMOS | calibrated code, for test |

## Calibration sequence

The SAR (rtl/duitap_cal.sv) finds the code bit by bit from the MSB. RST_N is
synchronised in two stages, so the search starts at the third rising clock edge
after its release. Each trial bit is set, waits seven cycles for the bias and the
replica to settle, and the comparator is strobed in the eighth cycle. At the edge that
ends the strobe cycle the bit is kept if the replica still draws less than its target,
and the next bit is tried. The comparator trips 1.5 to 1.8% above the target, which
centres the quantisation, so the cells end within half an LSB of 490 x IREF.

| Rising CLK edge after RST_N release | Event |
|---|---|
| 1 and 2 | reset synchroniser |
| 3 | CODE[4] set on trial |
| 10 | STROBE rises for bit 4 |
| 11 | bit 4 kept or cleared, CODE[3] set on trial |
| 19, 27, 35 | bits 3, 2 and 1 decided |
| 43 | bit 0 decided, DONE rises |

The cal bench measures DONE 42.9 cycles after the release at every corner, against the
specification's 64. The code is 13 at tt, and it ran from 6 to 27 over the 84 runs of
the sign-off (the DAC has 32 codes).

## Electrical characteristics

<!-- table source_spec -->
Source: sign-off run of commit c4c6469 (`make test`), transistors with pa_core as extracted and the other blocks as schematics.
<!-- end source_spec -->

Each corner column gives the nominal run, and for a row with mismatch samples the range
over its 20 samples follows in parentheses. The least margin is the smallest distance to
the limit over every run of the row, in the row's unit, and it is marked where the row
is missed. Rows marked stretch gate nothing. A row that is not measured yet is listed
with the reason that signoff/pending gives. The logic and flow benches have no corners,
so their rows stand at tt.

<!-- table spec -->
| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Least margin |
|---|---|---|---|---|---|---|
| Output P1dB | at least 15 dBm | 17.37 | 16.81 | 17.48 | 16.84 | 1.81 |
| PAE at P1dB | at least 15% | 25.50 | 23.88 | 27.35 | 23.42 | 8.42 |
| Transducer gain at 10 dB back-off | at least 15 dB | 20.31 | 17.83 | 21.81 | 22.31 | 2.83 |
| Cell current error after calibration | at most 10% | 1.50 (0.30 to 5.64) | 0.63 (0.38 to 6.33) | 0.63 (0.37 to 6.17) | 1.22 (0.62 to 6.70) | 3.30 |
| Calibration time after reset release | at most 64 cycles | 42.9 | 42.9 | 42.9 | 42.9 | 21.1 |
| Least Rollett K, 0.1 to 6 GHz | at least 1 | 51.61 | 527.4 | 191.3 | 13.34 | 12.34 |
| Phase margin of the sensor's level-shifter loop | at least 45 deg | 120.5 | 123.6 | 98.5 | 110.8 | 53.5 |
| Quiescent power | at most 100 mW | 91.4 |  |  |  | 8.6 |
| Gain of the whole circuit after calibration, tt | at least 15 dB | 20.32 |  |  |  | 5.32 |
| Gain of the whole circuit after calibration | at least 15 dB | 20.32 | 17.68 | 21.92 | 22.48 | 2.68 |
| Model against transistors on P1dB | at most 0.5 dB | 0.08 | 0.08 | 0.08 | 0.15 | 0.35 |
| Failures of the logic's self-checking bench | at most 0 | 0 |  |  |  | 0 |
| Unknown outputs in the reset test | at most 0 | 0 |  |  |  | 0 |
| Setup slack of the routed logic | at least 0 ns | 29.56 |  |  |  | 29.56 |
| Hold slack of the routed logic | at least 0 ns | 0.126 |  |  |  | 0.126 |
| Route violations of the logic | at most 0 | 0 |  |  |  | 0 |
| IM3 at 10 dB back-off (stretch) | at most -30 dBc | -24.93 | -22.35 | -22.69 | -28.75 | -7.65 (missed) |
| S11 at 1.732 GHz (stretch) | at most -10 dB | -14.53 | -13.38 | -13.45 | -14.24 | 3.38 |
<!-- end spec -->

The project holds itself to these rows as well. They guard the fixes of its design
review (the cells' own modes, which the two-port K cannot see, the peak voltage across
any two terminals of each kind of device at the P1dB step, and the sensor's trip), and
they run the logic's own benches on its routed netlist.

<!-- table project -->
| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Least margin |
|---|---|---|---|---|---|---|
| Calibrated code | at least 1 and at most 30 | 13 (10 to 18) | 18 (15 to 24) | 21 (18 to 27) | 9 (6 to 13) | 3 |
| Cells A and B in antiphase at the drains | at least 0 ohm | 16.35 | 16.48 | 16.03 | 16.14 | 16.03 |
| A's drain common mode against B's | at least 0 ohm | 19.95 | 20.06 | 19.27 | 19.83 | 19.27 |
| All four drains in phase | at least 0 ohm | 10.84 | 10.79 | 10.14 | 10.84 | 10.14 |
| Cells A and B in antiphase at the gates | at least 0 ohm | 13.07 | 12.53 | 14.00 | 13.31 | 12.53 |
| A's gate common mode against B's | at least 0 ohm | 4.87 | 5.06 | 4.55 | 4.64 | 4.55 |
| All four gates in phase | at least 0 ohm | 3.78 | 4.07 | 3.59 | 3.47 | 3.47 |
| Driver gates in phase | at least 0 ohm | 3.10 | 3.04 | 3.09 | 3.19 | 3.04 |
| Driver drains in phase | at least 0 ohm | 1.95 | 1.77 | 2.11 | 2.16 | 1.77 |
| Driver lv peak at the P1dB step | at most 1.6 V | 1.456 | 1.434 | 1.386 | 1.447 | 0.144 |
| Cell lv peak at the P1dB step | at most 1.6 V | 1.214 | 1.261 | 1.192 | 1.330 | 0.270 |
| Cell hv peak at the P1dB step | at most 3.6 V | 3.235 | 2.943 | 3.057 | 3.385 | 0.215 |
| Compare trip over target | at least 0 and at most 3% | 1.56 | 1.82 | 1.80 | 1.52 | 1.18 |
| VDD_PA less the replica's hv drain at the trip | at most 0.3 V | 0.225 | 0.254 | 0.232 | 0.204 | 0.046 |
| Failures of the logic's bench on the routed netlist | at most 0 | 0 |  |  |  | 0 |
| Unknown outputs in the routed netlist's reset test | at most 0 | 0 |  |  |  | 0 |
<!-- end project -->

The shortest benches were also run at the crossings of the specification's ranges that
the corners leave out (doc/crossings.md). Each case that once failed there is a row of
signoff/crossings.toml, and these are its figures from the same sign-off run.

<!-- table crossings -->
| Row | Crossing | Value | Limit | Margin |
|---|---|---|---|---|
| Compare trip over target | sf_cold_low | 1.61 | at least 0 and at most 3% | 1.39 |
| Compare trip over target | sf_cold_high | 1.42 | at least 0 and at most 3% | 1.42 |
| Compare trip over target | sf_hot_low | 1.56 | at least 0 and at most 3% | 1.44 |
| Compare trip over target | sf_hot_high | 1.32 | at least 0 and at most 3% | 1.32 |
| Compare trip over target | fs_cold_low | 1.66 | at least 0 and at most 3% | 1.34 |
| Compare trip over target | fs_cold_high | 1.59 | at least 0 and at most 3% | 1.41 |
| Compare trip over target | fs_hot_low | 1.67 | at least 0 and at most 3% | 1.33 |
| Compare trip over target | fs_hot_high | 1.54 | at least 0 and at most 3% | 1.46 |
| Cell current error after calibration | sf_cold_high | 0.82 | at most 10% | 9.18 |
| Cell current error after calibration | sf_hot_low | 0.26 | at most 10% | 9.74 |
| Cell current error after calibration | sf_hot_high | 1.49 | at most 10% | 8.51 |
| Output P1dB | sf_hot_low | 16.55 | at least 15 dBm | 1.55 |
| Output P1dB | ss_hot_bcs | 15.94 | at least 15 dBm | 0.94 |
| PAE at P1dB | ss_hot_bcs | 22.77 | at least 15% | 7.77 |
| Driver lv peak at the P1dB step | ff_cold_wcs | 1.475 | at most 1.6 V | 0.125 |
| Driver lv peak at the P1dB step | sf_hot_high | 1.544 | at most 1.6 V | 0.056 |
| Driver lv peak at the P1dB step | fs_hot_high | 1.540 | at most 1.6 V | 0.060 |
| Driver lv peak at the P1dB step | ss_cold_high | 1.532 | at most 1.6 V | 0.068 |
<!-- end crossings -->

## Power sweep

The pa bench finds the code by a DC search as the SAR would, then drives RFIN with a
1.732 GHz tone in steps from -27 dBm of available power, each step held for 3 ns and
measured over four whole cycles. P1dB is taken against the small-signal gain of the
same sweep, and PAE uses the available source power as its input power. The crosses
mark P1dB and the PAE there, as the bench found them.

![Output power, gain and PAE against available input power](datasheet_pa.png)

<!-- table source_pa -->
Source: pa bench of the sign-off run of commit c4c6469 at each corner, extracted core, read from pa_steps.csv.
<!-- end source_pa -->

## Stability

Rollett K and mu come from the S-parameters of the whole circuit at its quiescent
point, from 0.1 to 6 GHz. K is lowest near 1.7 GHz and stays above 13 at every corner.
mu is above 1 at every frequency and comes closest at 0.1 GHz (1.0006 to 1.0009),
where S21 is below -90 dB and the output reflects almost everything (|S22| is 0.999).
S11 is below -10 dB from 1.53 to 1.95 GHz at every corner.

![Rollett K, mu and S11](datasheet_stability.png)

<!-- table source_sp -->
Source: sp bench of the sign-off run of commit c4c6469 at each corner (duitap.s2p), extracted core, quiescent.
<!-- end source_sp -->

## Model against transistors

The complex-baseband model (duitap/model.py, described in doc/model.md) cascades two
AM-AM and AM-PM tables that the pa bench sweeps on transistors at each corner. The
picture below is drawn by tools/model_records.py (`make model-records`) from the model
and the transistors' steps of one run, which doc/model.md names. The model's own rows
(its P1dB against the transistors', and IM3) are listed under Electrical
characteristics.

![AM-AM and AM-PM of the model against the transistors](model_am.png)

## Bias current without calibration

The calibration exists because the cells' idle current at a fixed code moves with
process, temperature and mismatch. The uncal deck (benches/uncal.sp) shows by how
much. It simulates the whole circuit at DC with the RF off and the code pins held at
13, the code that the SAR finds at tt. Sources stand in for the logic's outputs and
reach the DAC through the kit's standard-cell buffers, as in the cal bench. Each cell's
current is averaged over the last 50 ns of a 200 ns transient and compared with
490 x IREF. The deck runs at the four corners and over 20 mismatch samples at each,
with the seeds of the cal bench's samples, so each sample holds the same devices as
the calibrated run it is compared with. With the code set to the calibrated code of a
sample, the deck gives that sample's calibrated cell currents within 0.15% (samples 1
and 2 at tt, scratch runs).

The table gives each cell's signed error against 490 x IREF with the code held (left)
and after calibration (right, from the cal bench's runs in the sign-off). A sigma is
taken over both cells of the 20 samples at the corner. The last line compares the
larger of the two cells' errors, the figure of the row iq_cal, over all 84 runs.

<!-- table uncal -->
| Corner | Held at 13, nominal | Held, 20 samples | Held, sigma | Calibrated, nominal | Calibrated, 20 samples | Calibrated, sigma |
|---|---|---|---|---|---|---|
| tt | +1.49% | -10.62 to +7.99% | 4.70% | +1.50% | -5.64 to +5.53% | 2.45% |
| ss_hot | -10.72% | -21.29 to -5.05% | 4.11% | +0.63% | -4.08 to +6.33% | 2.31% |
| ss_cold | -17.05% | -28.61 to -11.17% | 4.43% | +0.63% | -5.23 to +6.17% | 2.51% |
| ff_cold | +12.42% | -1.57 to +19.99% | 5.46% | +1.22% | -6.70 to +5.57% | 2.78% |
| every run | larger error 28.61% | | | larger error (iq_cal) 6.70% | | |
<!-- end uncal -->

![Cell current error with the code held at 13 and after calibration](datasheet_uncal.png)

<!-- table source_uncal -->
Source: `make uncal` at commit 31d5d8c (uncal deck, 84 runs, extracted core) and the cal bench of the sign-off run of commit c4c6469.
<!-- end source_uncal -->

Held at the tt code, the cells idle 10.7% low at ss_hot, 17.1% low at ss_cold and
12.4% high at ff_cold in the nominal runs. Mismatch spreads them further, by a sigma
of 4 to 5.5% at each corner, so the cells range from 28.6% low (ss_cold) to 20.0% high
(ff_cold), a ratio of 1.68 between the highest and the lowest cell. After calibration
the sigma is 2.3 to 2.8% and every cell is within 6.7% of its target.

## Bias with the code held

The code is found once, at reset, and then held while the temperature and the supplies
move. The bias diode is cascoded like the cells and its current is held at the DAC's
by a loop on VDD_PA, so the cells keep their ratio to the DAC, and the DAC sinks a
fixed multiple of IREF whatever VDD does. The hold bench (benches/hold.py) finds the
code by a DC search at the corner, as the SAR decides, holds it, and moves the
temperature, VDD_PA and VDD together to each of the eight vertices of -40 and 85 C,
1.7 and 1.9 V and 1.14 and 1.26 V, with an operating point at each, in the same run
and mismatch sample. The table gives each cell's error against 490 x IREF at the
corner itself and its worst over the corner and the eight vertices, and the drift of
every run from its own error at the corner.

<!-- table hold -->
<!-- end hold -->

<!-- table source_hold -->
<!-- end source_hold -->

## Ruggedness into a mismatched load

The rugged bench (benches/rugged.py) finds the corner's P1dB input into 50 ohm, then
drives a 3:1 load at eight phases at that input for 30 ns each and takes the largest
voltage across any two terminals of each kind of device, bulk included. The sign-off
judges it at ff_cold, where the supplies are highest and the devices fastest. `make
rugged-overdrive` runs the same bench 3 dB above the P1dB input at every corner, where
no row applies. The residual is what remains of the output once its mean and its first
seven harmonics are taken out, against the fundamental. At 30 ns it still holds the
bias network's settling, so only a figure well above -35 dB points to an oscillation.

<!-- table rugged -->
<!-- end rugged -->

<!-- table source_rugged -->
<!-- end source_rugged -->

## PAE against the combiner's tap resistance

Each primary of the combiner is tapped to VDD_PA through a resistance R_A, and the tap
divides the primary into a1 and 1 - a1 of its inductance (passives/combiner.sp,
nominal R_A = 0.25 ohm and a1 = 0.5). The pa bench was run at tt with R_A from 0 to
2 ohm, at a1 = 0.5 and at a1 = 0.46. The loss is PAE at P1dB at R_A = 0 less PAE at
P1dB at each R_A, for the same a1. A command bench such as pa receives the parameters
of `signoff sim --at` in its header, ahead of the combiner's own values, so the
benches' shared circuit repeats the header's parameters after its includes.
tools/ra_sweep.py reads the tap resistors and the primary halves back from the
simulated combiner (column Tap read back). At R_A = 0 the tap holds the 1 uohm floor
of the transformer model.

The closed form is Eqn. 4.19 of the MEng thesis on a one-watt CMOS RF power amplifier
for 4G LTE with a series-combining transformer (section 4.2). It gives the efficiency
of M series-combined transformers whose taps carry R_A:

    eta = R_l / (M (L2/L1 R1 + R2) + R_l + M R_A L2/L1 (sqrt(a3/a1) - sqrt(a4/a2))^2)

The curves use M = 2, L1 = 4.0 nH, L2 = 3.0 nH, R1 and R2 from a Q of 10 at
1.732 GHz (4.35 and 3.26 ohm), R_l = 50 ohm, a2 = 1 - a1 and a3 = a4 = 0.5, all read
from passives/combiner.sp. The predicted loss is the transistors' PAE at R_A = 0 times
1 - eta(R_A) / eta(0). Note that the closed form has no term at a1 = 0.5, because in a
linear network the signal current of a symmetric primary does not reach the tap.

<!-- table ra -->
| a1 | R_A | Tap read back | P1dB | PAE at P1dB | PAE loss | Closed form |
|---|---|---|---|---|---|---|
| 0.50 | 0.0 ohm | 1 uohm, a1 0.500 | 17.48 dBm | 25.91% | 0.00 points | 0.000 points |
| 0.50 | 0.5 ohm | 0.5 ohm, a1 0.500 | 17.26 dBm | 25.09% | 0.82 points | 0.000 points |
| 0.50 | 1.0 ohm | 1 ohm, a1 0.500 | 17.05 dBm | 24.31% | 1.61 points | 0.000 points |
| 0.50 | 1.5 ohm | 1.5 ohm, a1 0.500 | 16.82 dBm | 23.50% | 2.42 points | 0.000 points |
| 0.50 | 2.0 ohm | 2 ohm, a1 0.500 | 16.59 dBm | 22.72% | 3.19 points | 0.000 points |
| 0.46 | 0.0 ohm | 1 uohm, a1 0.460 | 17.46 dBm | 25.77% | 0.00 points | 0.000 points |
| 0.46 | 0.5 ohm | 0.5 ohm, a1 0.460 | 17.24 dBm | 24.96% | 0.81 points | 0.002 points |
| 0.46 | 1.0 ohm | 1 ohm, a1 0.460 | 17.02 dBm | 24.17% | 1.60 points | 0.004 points |
| 0.46 | 1.5 ohm | 1.5 ohm, a1 0.460 | 16.79 dBm | 23.37% | 2.40 points | 0.006 points |
| 0.46 | 2.0 ohm | 2 ohm, a1 0.460 | 16.56 dBm | 22.60% | 3.17 points | 0.008 points |
<!-- end ra -->

![PAE loss at P1dB against R_A](datasheet_ra.png)

<!-- table source_ra -->
Source: `make ra-sweep` at commit 31d5d8c (pa bench at tt through tools/ra_sweep.py, extracted core, 10 runs).
<!-- end source_ra -->

The transistors lose PAE in proportion to R_A, about 1.6 points and 0.45 dB of P1dB
per ohm, at either a1. Between the runs at 0 and 0.5 ohm lies the nominal 0.25 ohm,
where the sweep interpolates to 17.37 dBm and 25.50%, the figures of the sign-off run
at tt, so the nominal tap costs about 0.4 points against an ideal one. The closed form predicts
no loss at a1 = 0.5 and 0.008 points at a1 = 0.46 and 2 ohm, which is below what the
sweep resolves. Eqn. 4.19 counts only the fundamental current that an asymmetric tap
lets through. Each cell's DC current and its even harmonics flow through its tap in
common mode, so R_A lowers the drain supply and dissipates power even when the primary
is symmetric. When you lay out the supply line to the taps, its resistance therefore
matters far more than the tap's position.

## Layout of the power core

pa_core is drawn by layout/pa_core.py from the kit's PCells and measures 655 um by
213 um. The 35-finger units of A+, A-, B+ and B- sit in one common-centroid row around
the replica pair, with dummies at both ends, so a linear gradient moves both cells and
the replica alike. The drains leave on TopMetal2 above the row. The picture is made by
`make layout-picture`.

![pa_core layout](pa_core_layout.png)

## Runs

The tables and figures are filled by `make datasheet`, which runs
`tools/datasheet.py sheet $(SIGNOFF_RUN) --write` on the build/signoff folder of a
sign-off run of every configuration (by default this checkout's). The runs below
the sign-off are made outside CI. `make uncal` runs the uncal deck through
tools/datasheet.toml and writes doc/datasheet_uncal.csv, and `make ra-sweep` runs the
pa bench through tools/ra_sweep.py and writes doc/datasheet_ra.csv. Both also write
their commands, commits and CPU times to doc/datasheet_runs.csv. The sign-off run is
`make test`, which runs `signoff run -j 4` on each configuration in signoff/. The
README records the CPU time of the project's CI runs.

<!-- table runs -->
| Run | Command | Commit | CPU time | Wall time |
|---|---|---|---|---|
| Sign-off run (characteristics, curves, stability) | `make test` | c4c6469 | in the README | |
| uncal, nominal | `signoff sim tools/datasheet.toml uncal --samples 0 -j 2 --out build/sheet/uncal_nominal` | 31d5d8c | 0.5 min | 0.5 min |
| uncal, samples | `signoff sim tools/datasheet.toml uncal --samples 20 -j 2 --out build/sheet/uncal_samples` | 31d5d8c | 2.2 min | 1.3 min |
| R_A sweep at a1 = 0.5 | `signoff sim tools/datasheet.toml pa_tap --corner tt --at comb_ra=0,0.5,1,1.5,2 --at comb_a1=0.5 -j 2 --out build/sheet/ra/a1_0.5` | 31d5d8c | 4.6 min | 2.9 min |
| R_A sweep at a1 = 0.46 | `signoff sim tools/datasheet.toml pa_tap --corner tt --at comb_ra=0,0.5,1,1.5,2 --at comb_a1=0.46 -j 2 --out build/sheet/ra/a1_0.46` | 31d5d8c | 4.5 min | 2.9 min |
<!-- end runs -->
