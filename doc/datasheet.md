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
no wire resistance and each drawn PCell one device, and every bench adds an estimated 0.15 nH and 0.86 ohm in series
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
and the next bit is tried. The comparator trips 0.9 to 1.4% above the target, which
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
specification's 64. The code is 16 at every corner, and it ran from 13 to 18 over the
84 runs of the sign-off (the DAC has 32 codes): the cascoded bias diode leaves the
calibration only the devices' mismatch to correct.

## Electrical characteristics

<!-- table source_spec -->
Source: sign-off run of commit 0563c7f (`make test`), transistors with pa_core as extracted and the other blocks as schematics.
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
| Output P1dB | at least 15 dBm | 16.96 | 16.63 | 17.08 | 15.98 | 0.98 |
| PAE at P1dB | at least 15% | 23.69 | 22.77 | 25.50 | 20.45 | 5.45 |
| Transducer gain at 10 dB back-off | at least 15 dB | 19.85 | 17.41 | 21.39 | 21.90 | 2.41 |
| Cell current error after calibration | at most 10% | 0.23 (1.24 to 4.26) | 0.48 (1.23 to 4.53) | 1.07 (0.85 to 5.09) | 0.14 (1.01 to 4.18) | 4.91 |
| Calibration time after reset release | at most 64 cycles | 42.9 | 42.9 | 42.9 | 42.9 | 21.1 |
| Least Rollett K, 0.1 to 6 GHz | at least 1 | 48.59 | 175.5 | 74.81 | 11.37 | 10.37 |
| Phase margin of the sensor's level-shifter loop | at least 45 deg | 151.1 | 159.8 | 114.3 | 131.1 | 69.3 |
| Quiescent power | at most 100 mW | 91.5 |  |  |  | 8.5 |
| Gain of the whole circuit after calibration, tt | at least 15 dB | 19.88 |  |  |  | 4.88 |
| Gain of the whole circuit after calibration | at least 15 dB | 19.88 | 17.19 | 21.49 | 22.05 | 2.19 |
| Model against transistors on P1dB | at most 0.5 dB | 0.04 | 0.04 | 0.05 | 0.14 | 0.36 |
| Failures of the logic's self-checking bench | at most 0 | 0 |  |  |  | 0 |
| Unknown outputs in the reset test | at most 0 | 0 |  |  |  | 0 |
| Setup slack of the routed logic | at least 0 ns | 29.57 |  |  |  | 29.57 |
| Hold slack of the routed logic | at least 0 ns | 0.1272 |  |  |  | 0.1272 |
| Route violations of the logic | at most 0 | 0 |  |  |  | 0 |
| IM3 at 10 dB back-off (stretch) | at most -30 dBc | -25.81 | -22.74 | -23.62 | -31.27 | -7.26 (missed) |
| S11 at 1.732 GHz (stretch) | at most -10 dB | -14.51 | -13.37 | -13.45 | -14.21 | 3.37 |
<!-- end spec -->

The project holds itself to these rows as well. They guard the fixes of its design
review (the cells' own modes, which the two-port K cannot see, the peak voltage across
any two terminals of each kind of device at the P1dB step and into a 3:1 load, the
core metal's current, the sensor's trip, the bias with the code held over temperature
and supplies, and the gate-bias loop's phase margin and power-up), and they run the
logic's own benches on its routed netlist.

<!-- table project -->
| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Least margin |
|---|---|---|---|---|---|---|
| Calibrated code | at least 1 and at most 30 | 16 (14 to 18) | 16 (14 to 18) | 16 (14 to 18) | 16 (13 to 18) | 12 |
| Model's two-tone IM3 at 10 dB back-off against the transistors' | at most 2 dB | 0.22 | 0.78 |  |  | 1.22 |
| Cells A and B in antiphase at the drains | at least 0 ohm | 12.80 | 12.82 | 12.54 | 12.71 | 12.54 |
| A's drain common mode against B's | at least 0 ohm | 18.54 | 18.55 | 17.95 | 18.45 | 17.95 |
| All four drains in phase | at least 0 ohm | 9.69 | 9.61 | 9.09 | 9.71 | 9.09 |
| Cells A and B in antiphase at the gates | at least 0 ohm | 12.14 | 11.73 | 12.91 | 12.34 | 11.73 |
| A's gate common mode against B's | at least 0 ohm | 5.17 | 5.33 | 4.85 | 4.95 | 4.85 |
| All four gates in phase | at least 0 ohm | 4.03 | 4.28 | 3.83 | 3.73 | 3.73 |
| Driver gates in phase | at least 0 ohm | 3.10 | 3.03 | 3.08 | 3.19 | 3.03 |
| Driver drains in phase | at least 0 ohm | 1.77 | 1.61 | 1.91 | 1.95 | 1.61 |
| Load at each cell's drains at 1.732 GHz, quiescent | at least 70 and at most 105 ohm | 84.66 | 80.57 | 81.69 | 92.28 | 10.57 |
| Driver lv peak at the P1dB step | at most 1.6 V | 1.440 | 1.425 | 1.373 | 1.430 | 0.160 |
| Cell lv peak at the P1dB step | at most 1.6 V | 1.177 | 1.251 | 1.174 | 1.307 | 0.293 |
| Cell hv peak at the P1dB step | at most 3.6 V | 3.198 | 2.915 | 3.019 | 3.323 | 0.277 |
| lv peak into a 3:1 load at the P1dB input | at most 1.6 V |  |  |  | 1.486 | 0.115 |
| hv peak into a 3:1 load at the P1dB input | at most 3.6 V |  |  |  | 3.348 | 0.252 |
| Uplinks whose linear power the model finds inside its tables | at least 2 | 2 | 2 | 2 | 2 | 0 |
| Core metal's average current against its limit, 3 dB above P1dB | at most 1 | 0.6333 | 0.6352 | 0.6358 | 0.5751 | 0.3642 |
| Compare trip over target | at least 0 and at most 3% | 1.16 | 1.27 | 0.89 | 1.36 | 0.89 |
| VDD_PA less the replica's hv drain at the trip | at most 0.3 V | 0.182 | 0.204 | 0.188 | 0.166 | 0.096 |
| Cell current error with the code held over temperature and supplies | at most 10% | 0.62 (1.02 to 5.20) | 1.15 (0.50 to 5.47) | 1.15 (0.50 to 4.60) | 0.84 (0.84 to 5.97) | 4.03 |
| least of the VDS of the DAC's switched-on sinks and of their cascode, the VG driver's VSD and the bias diode cascode's VDS, over the corner and the eight vertices, with the code found at the corner held | at least 0.2 V | 0.359 | 0.262 | 0.262 | 0.397 | 0.062 |
| Phase margin of the gate-bias loop | at least 45 deg | 62.3 | 62.1 | 76.3 | 63.7 | 17.1 |
| lv peak of the bias path at power-up | at most 1.6 V | 1.359 | 1.225 | 1.193 | 1.480 | 0.120 |
| VG after power-up against its operating point | at most 1 mV | 0.0003 | 0.0002 | 0.0002 | 0.0003 | 0.9997 |
| Cell current error, DC search, 20 samples, high mode | at most 10% | 0.36 to 4.44 over 20 samples |  |  |  | 5.56 |
| Code of the DC search, 20 samples, high mode | at least 1 and at most 30 | 14 to 21 over 20 samples |  |  |  | 9 |
| Cell current error, DC search, 20 samples, low mode | at most 10% |  |  |  | 0.55 to 6.27 over 20 samples | 3.73 |
| Code of the DC search, 20 samples, low mode | at least 1 and at most 30 |  |  |  | 11 to 20 over 20 samples | 10 |
| Cell current error, DC search, 20 samples, mid mode | at most 10% |  |  | 0.50 to 6.31 over 20 samples |  | 3.69 |
| Code of the DC search, 20 samples, mid mode | at least 1 and at most 30 |  |  | 12 to 21 over 20 samples |  | 9 |
| Cell current error, DC search, nominal run, high mode | at most 10% | 0.86 |  |  |  | 9.14 |
| Cell current error, DC search, nominal run, low mode | at most 10% |  |  |  | 1.57 | 8.43 |
| Cell current error, DC search, nominal run, mid mode | at most 10% |  |  | 0.63 |  | 9.37 |
| Compare trip over target, high mode | at least 0 and at most 3% | 1.01 | 1.30 | 0.85 | 1.16 | 0.85 |
| Compare trip over target, low mode | at least 0 and at most 3% | 1.88 | 1.81 | 1.74 | 2.65 | 0.35 |
| Compare trip over target, mid mode | at least 0 and at most 3% | 1.65 | 1.58 | 1.35 | 2.14 | 0.86 |
| VDD_PA less the replica's hv drain at the trip, high mode | at most 0.3 V | 0.201 | 0.230 | 0.209 | 0.183 | 0.070 |
| VDD_PA less the replica's hv drain at the trip, low mode | at most 0.3 V | 0.109 | 0.116 | 0.116 | 0.103 | 0.184 |
| VDD_PA less the replica's hv drain at the trip, mid mode | at most 0.3 V | 0.133 | 0.143 | 0.139 | 0.124 | 0.157 |
| Quiescent power, high mode | at most 100 mW | 97.4 |  |  |  | 2.6 |
| Quiescent power, low mode | at most 100 mW | 48.9 |  |  |  | 51.1 |
| Quiescent power, mid mode | at most 100 mW | 55.4 |  |  |  | 44.6 |
| Cell current error after calibration by the logic, high mode | at most 10% | 0.81 |  |  |  | 9.19 |
| Cell current error after calibration by the logic, low mode | at most 10% | 0.71 |  |  |  | 9.29 |
| Cell current error after calibration by the logic, mid mode | at most 10% | 1.81 |  |  |  | 8.19 |
| Least Rollett K, 0.1 to 6 GHz, high mode | at least 1 |  |  |  | 8.023 | 7.023 |
| Least Rollett K, 0.1 to 6 GHz, low mode | at least 1 |  |  |  | 48.04 | 47.04 |
| Least Rollett K, 0.1 to 6 GHz, mid mode | at least 1 |  |  |  | 34.59 | 33.59 |
| Phase margin of the gate-bias loop, high mode | at least 45 deg |  | 61.3 |  |  | 16.3 |
| Failures of the logic's bench on the routed netlist | at most 0 | 0 |  |  |  | 0 |
| Unknown outputs in the routed netlist's reset test | at most 0 | 0 |  |  |  | 0 |
<!-- end project -->

The shortest benches were also run at the crossings of the specification's ranges that
the corners leave out (doc/crossings.md). Each case that once failed there is a row of
signoff/crossings.toml, and these are its figures from the same sign-off run.

<!-- table crossings -->
| Row | Crossing | Value | Limit | Margin |
|---|---|---|---|---|
| Compare trip over target | sf_cold_low | 0.93 | at least 0 and at most 3% | 0.93 |
| Compare trip over target | sf_cold_high | 0.99 | at least 0 and at most 3% | 0.99 |
| Compare trip over target | sf_hot_low | 1.20 | at least 0 and at most 3% | 1.20 |
| Compare trip over target | sf_hot_high | 1.20 | at least 0 and at most 3% | 1.20 |
| Compare trip over target | fs_cold_low | 0.94 | at least 0 and at most 3% | 0.94 |
| Compare trip over target | fs_cold_high | 1.12 | at least 0 and at most 3% | 1.12 |
| Compare trip over target | fs_hot_low | 1.28 | at least 0 and at most 3% | 1.28 |
| Compare trip over target | fs_hot_high | 1.35 | at least 0 and at most 3% | 1.35 |
| Cell current error after calibration | sf_cold_high | 0.45 | at most 10% | 9.55 |
| Cell current error after calibration | sf_hot_low | 0.46 | at most 10% | 9.54 |
| Cell current error after calibration | sf_hot_high | 0.05 | at most 10% | 9.95 |
| Output P1dB | sf_hot_low | 16.32 | at least 15 dBm | 1.32 |
| Output P1dB | ss_hot_bcs | 15.81 | at least 15 dBm | 0.81 |
| PAE at P1dB | ss_hot_bcs | 21.91 | at least 15% | 6.91 |
| Driver lv peak at the P1dB step | ff_cold_wcs | 1.441 | at most 1.6 V | 0.159 |
| Driver lv peak at the P1dB step | sf_hot_high | 1.528 | at most 1.6 V | 0.072 |
| Driver lv peak at the P1dB step | fs_hot_high | 1.522 | at most 1.6 V | 0.079 |
| Driver lv peak at the P1dB step | ss_cold_high | 1.513 | at most 1.6 V | 0.087 |
<!-- end crossings -->

## Power sweep

The pa bench finds the code by a DC search as the SAR would, then drives RFIN with a
1.732 GHz tone in steps from -27 dBm of available power, each step held for 3 ns and
measured over four whole cycles. P1dB is taken against the small-signal gain of the
same sweep, and PAE uses the available source power as its input power. The crosses
mark P1dB and the PAE there, as the bench found them.

![Output power, gain and PAE against available input power](datasheet_pa.png)

<!-- table source_pa -->
Source: pa bench of the sign-off run of commit 0563c7f at each corner, extracted core, read from pa_steps.csv.
<!-- end source_pa -->

## Stability

Rollett K and mu come from the S-parameters of the whole circuit at its quiescent
point, from 0.1 to 6 GHz. K is lowest near 1.7 GHz and stays above 11 at every corner.
mu is above 1 at every frequency and comes closest at 0.1 GHz (1.0006 to 1.0009),
where S21 is below -90 dB and the output reflects almost everything (|S22| is 0.999).
S11 is below -10 dB from 1.52 to 1.95 GHz at every corner.

![Rollett K, mu and S11](datasheet_stability.png)

<!-- table source_sp -->
Source: sp bench of the sign-off run of commit 0563c7f at each corner (duitap.s2p), extracted core, quiescent.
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
16, the code that the SAR finds at every corner. Sources stand in for the logic's outputs and
reach the DAC through the kit's standard-cell buffers, as in the cal bench. Each cell's
current is averaged over the last 50 ns of a 200 ns transient and compared with
490 x IREF. The deck runs at the four corners and over 20 mismatch samples at each,
with the seeds of the cal bench's samples, so each sample holds the same devices as
the calibrated run it is compared with. With the code set to the calibrated code of a
sample, the deck gives that sample's calibrated cell currents within 0.01% (sample 1
at tt, code 19: 9.773 and 9.536 mA in both; a scratch run of the uncal deck at commit
770f767 against the cal bench of its sign-off run).

The table gives each cell's signed error against 490 x IREF with the code held (left)
and after calibration (right, from the cal bench's runs in the sign-off). A sigma is
taken over both cells of the 20 samples at the corner. The last line compares the
larger of the two cells' errors, the figure of the row iq_cal, over all 84 runs.

<!-- table uncal -->
| Corner | Held at 16, nominal | Held, 20 samples | Held, sigma | Calibrated, nominal | Calibrated, 20 samples | Calibrated, sigma |
|---|---|---|---|---|---|---|
| tt | -0.28% | -4.24 to +5.08% | 2.68% | -0.23% | -4.26 to +4.19% | 2.15% |
| ss_hot | -0.56% | -4.15 to +4.34% | 2.53% | -0.48% | -4.53 to +3.63% | 1.95% |
| ss_cold | -1.15% | -5.63 to +4.40% | 2.82% | -1.07% | -5.09 to +3.33% | 2.25% |
| ff_cold | +0.11% | -4.21 to +5.96% | 2.86% | +0.14% | -4.18 to +4.13% | 2.18% |
| every run | larger error 5.96% | | | larger error (iq_cal) 5.09% | | |
<!-- end uncal -->

![Cell current error with the code held at 16 and after calibration](datasheet_uncal.png)

<!-- table source_uncal -->
Source: `make uncal` at commit 6c0dde9 (uncal deck, 84 runs, extracted core) and the cal bench of the sign-off run of commit 0563c7f.
<!-- end source_uncal -->

Held at 16, the nominal cells idle within 1.2% of their target at every corner
(+0.11% at ff_cold to -1.15% at ss_cold): the bias diode is cascoded like the cells, so
the ratio holds over process and the code is left to correct mismatch. Mismatch spreads
the cells by a sigma of 2.5 to 2.9% at each corner, from 5.6% low (ss_cold) to 6.0%
high (ff_cold), a ratio of 1.12 between the highest and the lowest cell. Before the
DAC's sinks took their gate from the mode copy's diode, which has five times the IREF
diode's gate area, that sigma was 4.4 to 4.9% (`make uncal` at commit 770f767). After
calibration the sigma is 2.0 to 2.3% and every cell is within 5.1% of its target.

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

The bench moves the temperature with a DC sweep of it, not with the header's .temp. Two
scratch runs of the uncal deck at tt with the code held at 16 and the header set to a
vertex give the hold bench's nominal figures: -0.021% against -0.02% at 85 C, 1.9 V and
1.26 V, and -0.358% against -0.36% at -40 C, 1.7 V and 1.14 V (the netlists of commit
770f767), so the swept temperature reaches the models.

<!-- table hold -->
| Corner | Code | At the corner, nominal | Worst over the box, nominal | Worst over the box, 20 samples | Drift from the corner, 21 runs |
|---|---|---|---|---|---|
| tt | 16 | A -0.28%, B -0.28% | A -0.62%, B -0.62% | -4.78 to +5.20% | -1.35 to +1.21% |
| ss_hot | 16 | A -0.56%, B -0.56% | A -1.15%, B -1.15% | -5.47 to +4.60% | -2.25 to +0.90% |
| ss_cold | 16 | A -1.15%, B -1.15% | A -1.15%, B -1.15% | -4.58 to +4.60% | -0.61 to +2.35% |
| ff_cold | 16 | A +0.12%, B +0.12% | A +0.84%, B +0.84% | -5.97 to +5.66% | -1.27 to +2.49% |
| every run | | | larger error (hold_iq) 5.97% | | |
<!-- end hold -->

<!-- table source_hold -->
Source: hold bench of the sign-off run of commit 0563c7f, 84 runs, extracted core.
<!-- end source_hold -->

## Radio view, on the model

The complex-baseband model drives two seeded uplinks, each filtered to its channel, through
the pa bench's tables at each corner: LTE-M (SC-FDMA, QPSK on 6 resource blocks in a
1.4 MHz channel) and NB-IoT (12 subcarriers of 15 kHz, QPSK). The table gives the highest
average output power up to which the E-UTRA ACLR stays at least 30 dB and the EVM at most
17.5% at every lower power too. These are model figures. The model has no memory, and the
two-tone bench holds its IM3 against the transistors at tt and ss_hot.

<!-- table radio -->
| Uplink | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LTE-M, 6 resource blocks in 1.4 MHz | 15.03 dBm | 9.10 dBm | 14.95 dBm | 13.52 dBm |
| NB-IoT, 12 subcarriers of 15 kHz | 13.80 dBm | 4.76 dBm | 5.92 dBm | 12.42 dBm |
<!-- end radio -->

![ACLR and EVM of both uplinks against average output power at each corner](datasheet_radio.png)

<!-- table source_radio -->
Source: pa bench of the sign-off run of commit 0563c7f at each corner, its model tables (extracted core) through duitap/radio.py; the curves are drawn by tools/radio_curves.py from the same tables.
<!-- end source_radio -->

## Power modes

MODE[1:0] sets the cells' calibrated current as a multiple of the nominal 490 x IREF:
00 nominal (1.0), 01 high (1.15), 10 low (0.5) and 11 mid (0.65). The logic loads MODE at
the clock edges after the release of RST_N and calibrates in that mode. One copy of IREF,
scaled by the mode, feeds the DAC's base and LSB and every reference current of the
sensor, so the code stays near 16 and the compare trip stays about half an LSB above the
mode's target in every mode. The driver runs at its full bias in the nominal and high
modes and at half of it in the low and mid modes. Every row of the specification is
judged in the nominal mode. The low mode is meant for output powers 6 dB or more below
P1dB, and the high mode for more linearity and power within the 100 mW quiescent budget.

The table gives each mode at each corner: the quiescent power and the calibrated current
error of the logic's calibration (cal bench, the nominal run and 20 samples), P1dB and
PAE from the pa bench, and PAE and the two supplies' currents where the output passes
0 dBm and 10 dBm.

<!-- table modes -->
| Mode | Corner | Pq (mW) | P1dB (dBm) | PAE at P1dB | PAE at 0 dBm | VDD_PA / VDD at 0 dBm (mA) | PAE at 10 dBm | VDD_PA / VDD at 10 dBm (mA) | Calibrated error, 21 runs | Codes |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal (1.00 x) | tt | 91.5 | 16.96 | 23.7% | 1.2% | 25.4 / 42.1 | 8.3% | 41.6 / 42.6 | 4.26% | 14 to 18 |
| nominal (1.00 x) | ss_hot | 82.6 | 16.63 | 22.8% | 1.2% | 25.5 / 38.6 | 8.5% | 43.3 / 39.3 | 4.53% | 14 to 18 |
| nominal (1.00 x) | ss_cold | 81.9 | 17.08 | 25.5% | 1.2% | 25.1 / 38.2 | 8.7% | 42.7 / 38.6 | 5.09% | 14 to 18 |
| nominal (1.00 x) | ff_cold | 99.9 | 15.98 | 20.4% | 1.0% | 24.9 / 44.8 | 7.6% | 39.1 / 45.2 | 4.18% | 13 to 18 |
| high (1.15 x) | tt | 97.4 | 16.31 | 21.7% | 1.0% | 28.1 / 42.1 | 8.1% | 43.2 / 42.6 | 4.95% | 14 to 18 |
| high (1.15 x) | ss_hot | 89.2 | 16.12 | 21.3% | 1.2% | 29.0 / 38.7 | 8.3% | 45.0 / 39.3 | 3.09% | 14 to 18 |
| high (1.15 x) | ss_cold | 88.5 | 16.53 | 23.7% | 1.1% | 28.6 / 38.2 | 8.5% | 44.3 / 38.6 | 3.98% | 14 to 18 |
| high (1.15 x) | ff_cold | 106.1 | 15.03 | 17.6% | 1.0% | 27.9 / 44.8 | 7.6% | 41.1 / 45.2 | 4.68% | 14 to 18 |
| low (0.50 x) | tt | 48.9 | none (19.16 dBm at +8 dBm of drive) |  | 1.7% | 16.1 / 23.8 | 10.1% | 36.4 / 25.6 | 5.60% | 12 to 17 |
| low (0.50 x) | ss_hot | 44.6 | none (18.00 dBm at +8 dBm of drive) |  | 1.8% | 16.9 / 22.5 | 10.3% | 38.6 / 24.4 | 5.01% | 12 to 17 |
| low (0.50 x) | ss_cold | 44.0 | 19.12 | 29.4% | 2.0% | 16.8 / 21.4 | 10.9% | 37.8 / 22.8 | 4.77% | 12 to 17 |
| low (0.50 x) | ff_cold | 53.3 | 19.73 | 29.8% | 1.7% | 15.8 / 25.0 | 10.0% | 34.3 / 26.6 | 6.83% | 12 to 17 |
| mid (0.65 x) | tt | 55.4 | 18.71 | 28.3% | 1.7% | 18.9 / 23.7 | 9.9% | 37.8 / 25.2 | 4.75% | 13 to 17 |
| mid (0.65 x) | ss_hot | 50.8 | 17.96 | 24.9% | 1.6% | 19.2 / 22.3 | 10.2% | 40.0 / 24.1 | 5.09% | 13 to 17 |
| mid (0.65 x) | ss_cold | 49.7 | 18.42 | 29.9% | 1.8% | 18.9 / 21.4 | 10.9% | 39.6 / 22.5 | 5.74% | 13 to 18 |
| mid (0.65 x) | ff_cold | 59.5 | 18.79 | 30.0% | 1.5% | 18.0 / 24.9 | 9.8% | 35.7 / 26.3 | 5.21% | 12 to 17 |
<!-- end modes -->

<!-- table modes_rows -->
| Mode | Corner | Trip over target | Replica headroom (V) | Least K | Bias loop phase margin |
|---|---|---|---|---|---|
| nominal | tt | 1.16% | 0.182 | 48.6 | 62.3 deg |
| nominal | ss_hot | 1.27% | 0.204 | 175.5 | 62.1 deg |
| nominal | ss_cold | 0.89% | 0.188 | 74.8 | 76.3 deg |
| nominal | ff_cold | 1.36% | 0.166 | 11.4 | 63.7 deg |
| high | tt | 1.01% | 0.201 | 43.3 | 61.5 deg |
| high | ss_hot | 1.30% | 0.230 | 156.6 | 61.3 deg |
| high | ss_cold | 0.85% | 0.209 | 65.3 | 76.5 deg |
| high | ff_cold | 1.16% | 0.183 | 8.0 | 62.9 deg |
| low | tt | 1.88% | 0.109 | 117.8 | 65.2 deg |
| low | ss_hot | 1.81% | 0.116 | 389.9 | 65.0 deg |
| low | ss_cold | 1.74% | 0.116 | 186.3 | 75.2 deg |
| low | ff_cold | 2.65% | 0.103 | 48.0 | 66.2 deg |
| mid | tt | 1.65% | 0.133 | 94.5 | 64.4 deg |
| mid | ss_hot | 1.58% | 0.143 | 323.5 | 64.1 deg |
| mid | ss_cold | 1.35% | 0.139 | 149.0 | 75.6 deg |
| mid | ff_cold | 2.14% | 0.124 | 34.6 | 65.5 deg |
<!-- end modes_rows -->

<!-- table source_modes -->
Source: `make modes` at commit 78cd11c (the cal bench's 84 runs, and the trip, sp, loop and pa benches at each corner, in every mode; extracted core).
<!-- end source_modes -->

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
| Corner | Drive | lv, cells | lv, driver | hv | Residual after the harmonics |
|---|---|---|---|---|---|
| ff_cold | P1dB input (sign-off) | 1.486 V (largest lv) | | 3.348 V | |
| ff_cold | 3 dB above its P1dB input (-2.0 dBm) | 1.614 V at 45 deg | 1.582 V at 90 deg | 3.554 V at 315 deg | -36.5 dB |
| tt | 3 dB above its P1dB input (+1.3 dBm) | 1.512 V at 45 deg | 1.602 V at 90 deg | 3.545 V at 270 deg | -38.4 dB |
| ss_hot | 3 dB above its P1dB input (+3.6 dBm) | 1.582 V at 90 deg | 1.569 V at 90 deg | 3.347 V at 315 deg | -41.2 dB |
| ss_cold | 3 dB above its P1dB input (-0.2 dBm) | 1.515 V at 90 deg | 1.527 V at 90 deg | 3.402 V at 315 deg | -39.2 dB |
<!-- end rugged -->

<!-- table source_rugged -->
Source: rugged bench of the sign-off run of commit 0563c7f at ff_cold, and `make rugged-overdrive` at commit 770f767, extracted core.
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
| 0.50 | 0.0 ohm | 1 uohm, a1 0.500 | 17.07 dBm | 24.08% | 0.00 points | 0.000 points |
| 0.50 | 0.5 ohm | 0.5 ohm, a1 0.500 | 16.84 dBm | 23.29% | 0.79 points | 0.000 points |
| 0.50 | 1.0 ohm | 1 ohm, a1 0.500 | 16.61 dBm | 22.52% | 1.57 points | 0.000 points |
| 0.50 | 1.5 ohm | 1.5 ohm, a1 0.500 | 16.37 dBm | 21.73% | 2.35 points | 0.000 points |
| 0.50 | 2.0 ohm | 2 ohm, a1 0.500 | 16.14 dBm | 21.00% | 3.09 points | 0.000 points |
| 0.46 | 0.0 ohm | 1 uohm, a1 0.460 | 17.05 dBm | 23.96% | 0.00 points | 0.000 points |
| 0.46 | 0.5 ohm | 0.5 ohm, a1 0.460 | 16.82 dBm | 23.17% | 0.79 points | 0.002 points |
| 0.46 | 1.0 ohm | 1 ohm, a1 0.460 | 16.59 dBm | 22.41% | 1.55 points | 0.004 points |
| 0.46 | 1.5 ohm | 1.5 ohm, a1 0.460 | 16.35 dBm | 21.63% | 2.33 points | 0.006 points |
| 0.46 | 2.0 ohm | 2 ohm, a1 0.460 | 16.12 dBm | 20.90% | 3.06 points | 0.007 points |
<!-- end ra -->

![PAE loss at P1dB against R_A](datasheet_ra.png)

<!-- table source_ra -->
Source: `make ra-sweep` at commit 770f767 (pa bench at tt through tools/ra_sweep.py, extracted core, 10 runs).
<!-- end source_ra -->

The transistors lose PAE in proportion to R_A, about 1.6 points and 0.46 dB of P1dB
per ohm, at either a1. Between the runs at 0 and 0.5 ohm lies the nominal 0.25 ohm,
where the sweep interpolates to 16.96 dBm and 23.69%, against 16.96 dBm and 23.68% in
the sign-off run at tt, so the nominal tap costs about 0.4 points against an ideal one. The closed form predicts
no loss at a1 = 0.5 and 0.007 points at a1 = 0.46 and 2 ohm, which is below what the
sweep resolves. Eqn. 4.19 counts only the fundamental current that an asymmetric tap
lets through. Each cell's DC current and its even harmonics flow through its tap in
common mode, so R_A lowers the drain supply and dissipates power even when the primary
is symmetric. When you lay out the supply line to the taps, its resistance therefore
matters far more than the tap's position.

## Layout of the power core

pa_core is drawn by layout/pa_core.py from the kit's PCells and measures 655 um by
224 um. The 35-finger units of A+, A-, B+ and B- sit in one common-centroid row around
the replica, drawn as four PCells (18 and 17 fingers each side, mirrored), with dummies
at both ends, so a linear gradient moves both cells and the replica alike. The bias
diode and its hv cascode sit beside the replica. Every source and drain strip has Via1
cuts along its whole finger and a Metal2 strap; the drains leave on TopMetal2 above
the row. The script writes the drawn widths and cut counts of those paths to
build/layout/pa_core_em.json, from which the pa bench takes em_ratio (0.64 at most, at
ss_cold, in the sign-off run of commit 770f767). The picture is made by `make
layout-picture`.

![pa_core layout](pa_core_layout.png)

## Runs

The tables and figures are filled by `make datasheet`, which runs
`tools/datasheet.py sheet $(SIGNOFF_RUN) --write` on the build/signoff folder of a
sign-off run of every configuration (by default this checkout's). The runs below
the sign-off are made outside CI. `make uncal` runs the uncal deck through
tools/datasheet.toml and writes doc/datasheet_uncal.csv, and `make ra-sweep` runs the
pa bench through tools/ra_sweep.py and writes doc/datasheet_ra.csv, and `make
rugged-overdrive` runs the rugged bench through tools/rugged_overdrive.py and writes
doc/datasheet_rugged.csv. All three also write their commands, commits and CPU times to
doc/datasheet_runs.csv. The sign-off run is
`make test`, which runs `signoff run -j 4` on each configuration in signoff/. The
README records the CPU time of the project's CI runs.

<!-- table runs -->
| Run | Command | Commit | CPU time | Wall time |
|---|---|---|---|---|
| Sign-off run (characteristics, curves, stability) | `make test` | 0563c7f | in the README | |
| R_A sweep at a1 = 0.5 | `signoff sim tools/datasheet.toml pa_tap --corner tt --at comb_ra=0,0.5,1,1.5,2 --at comb_a1=0.5 -j 1 --out build/sheet/ra/a1_0.5` | 770f767 | 5.6 min | 5.9 min |
| R_A sweep at a1 = 0.46 | `signoff sim tools/datasheet.toml pa_tap --corner tt --at comb_ra=0,0.5,1,1.5,2 --at comb_a1=0.46 -j 1 --out build/sheet/ra/a1_0.46` | 770f767 | 5.6 min | 5.8 min |
| rugged, 3 dB past P1dB | `RUGGED_OVERDRIVE_DB=3 signoff sim signoff/duitap.toml rugged --corner ff_cold,tt,ss_hot,ss_cold -j 1 --out build/sheet/rugged` | 770f767 | 18.5 min | 18.9 min |
| modes, cal | `signoff sim signoff/duitap.toml cal --at mode=0,1,2,3 --samples 20 -j 5 --out build/sheet/modes/cal` | 78cd11c | 59.5 min | 12.5 min |
| modes, trip sp loop | `signoff sim signoff/duitap.toml trip sp loop --at mode=0,1,2,3 --samples 0 -j 5 --out build/sheet/modes/rows` | 78cd11c | 10.1 min | 2.5 min |
| modes, pa | `signoff sim signoff/duitap.toml pa --at mode=0,1,2,3 --samples 0 -j 5 --out build/sheet/modes/pa` | 78cd11c | 33.6 min | 8.2 min |
| uncal, nominal | `signoff sim tools/datasheet.toml uncal --samples 0 -j 6 --out build/sheet/uncal_nominal` | 6c0dde9 | 0.6 min | 0.4 min |
| uncal, samples | `signoff sim tools/datasheet.toml uncal --samples 20 -j 6 --out build/sheet/uncal_samples` | 6c0dde9 | 3.4 min | 1.0 min |
<!-- end runs -->
