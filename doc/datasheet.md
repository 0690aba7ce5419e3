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
specification's 64. The code is 16 at every corner, and it ran from 12 to 21 over the
84 runs of the sign-off (the DAC has 32 codes): the cascoded bias diode leaves the
calibration only the devices' mismatch to correct.

## Electrical characteristics

<!-- table source_spec -->
Source: sign-off run of commit 5ef93fa (`make test`), transistors with pa_core as extracted and the other blocks as schematics.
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
| Output P1dB | at least 15 dBm | 17.31 | 16.52 | 17.09 | 16.83 | 1.52 |
| PAE at P1dB | at least 15% | 24.86 | 22.55 | 25.67 | 23.07 | 7.55 |
| Transducer gain at 10 dB back-off | at least 15 dB | 19.23 | 16.81 | 20.55 | 21.35 | 1.81 |
| Cell current error after calibration | at most 10% | 0.24 (0.69 to 5.76) | 0.50 (0.76 to 5.84) | 1.08 (0.36 to 5.38) | 0.14 (0.29 to 5.76) | 4.16 |
| Calibration time after reset release | at most 64 cycles | 42.9 | 42.9 | 42.9 | 42.9 | 21.1 |
| Least Rollett K, 0.1 to 6 GHz | at least 1 | 57.68 | 272 | 168 | 19.06 | 18.06 |
| Phase margin of the sensor's level-shifter loop | at least 45 deg | 151.1 | 159.8 | 114.3 | 131.1 | 69.3 |
| Quiescent power | at most 100 mW | 91.5 |  |  |  | 8.5 |
| Gain of the whole circuit after calibration, tt | at least 15 dB | 19.25 |  |  |  | 4.25 |
| Gain of the whole circuit after calibration | at least 15 dB | 19.25 | 16.70 | 20.64 | 21.47 | 1.70 |
| Model against transistors on P1dB | at most 0.5 dB | 0.03 | 0.03 | 0.05 | 0.05 | 0.45 |
| Failures of the logic's self-checking bench | at most 0 | 0 |  |  |  | 0 |
| Unknown outputs in the reset test | at most 0 | 0 |  |  |  | 0 |
| Setup slack of the routed logic | at least 0 ns | 29.57 |  |  |  | 29.57 |
| Hold slack of the routed logic | at least 0 ns | 0.1272 |  |  |  | 0.1272 |
| Route violations of the logic | at most 0 | 0 |  |  |  | 0 |
| IM3 at 10 dB back-off (stretch) | at most -30 dBc | -26.89 | -24.44 | -25.23 | -31.86 | -5.56 (missed) |
| S11 at 1.732 GHz (stretch) | at most -10 dB | -14.31 | -13.21 | -13.19 | -14.03 | 3.19 |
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
| Calibrated code | at least 1 and at most 30 | 16 (12 to 21) | 16 (13 to 21) | 16 (12 to 21) | 16 (12 to 21) | 9 |
| Model's two-tone IM3 at 10 dB back-off against the transistors' | at most 2 dB | 0.40 | 0.46 |  |  | 1.54 |
| Cells A and B in antiphase at the drains | at least 0 ohm | 10.67 | 10.73 | 10.57 | 10.60 | 10.57 |
| A's drain common mode against B's | at least 0 ohm | 17.69 | 17.31 | 16.88 | 18.09 | 16.88 |
| All four drains in phase | at least 0 ohm | 9.55 | 9.45 | 8.89 | 9.58 | 8.89 |
| Cells A and B in antiphase at the gates | at least 0 ohm | 11.58 | 11.10 | 11.88 | 11.91 | 11.10 |
| A's gate common mode against B's | at least 0 ohm | 5.33 | 5.52 | 5.09 | 5.08 | 5.08 |
| All four gates in phase | at least 0 ohm | 4.20 | 4.25 | 3.98 | 3.92 | 3.92 |
| Driver gates in phase | at least 0 ohm | 3.10 | 3.03 | 3.09 | 3.19 | 3.03 |
| Driver drains in phase | at least 0 ohm | 1.57 | 0.38 | 1.66 | 1.84 | 0.38 |
| Load at each cell's drains at 1.732 GHz, quiescent | at least 70 and at most 105 ohm | 85.27 | 79.79 | 79.86 | 94.93 | 9.79 |
| least Rollett K from 0.1 to 6 GHz, quiescent, with the core as Magic extracts it, one device a finger | at least 1 | 92.18 | 369.1 | 197.7 | 33.49 | 32.49 |
| Driver lv peak at the P1dB step | at most 1.6 V | 1.449 | 1.396 | 1.370 | 1.444 | 0.151 |
| Cell lv peak at the P1dB step | at most 1.6 V | 1.151 | 1.187 | 1.173 | 1.276 | 0.324 |
| Cell hv peak at the P1dB step | at most 3.6 V | 3.252 | 2.905 | 3.047 | 3.417 | 0.183 |
| lv peak into a 3:1 load at the P1dB input | at most 1.6 V |  |  |  | 1.505 | 0.095 |
| hv peak into a 3:1 load at the P1dB input | at most 3.6 V |  |  |  | 3.468 | 0.132 |
| Uplinks whose linear power the model finds inside its tables | at least 2 | 2 | 2 | 2 | 2 | 0 |
| Core metal's average current against its limit, 3 dB above P1dB | at most 1 | 0.6576 | 0.6084 | 0.6475 | 0.5927 | 0.3424 |
| Compare trip over target | at least 0 and at most 3% | 1.16 | 1.27 | 0.89 | 1.36 | 0.89 |
| VDD_PA less the replica's hv drain at the trip | at most 0.3 V | 0.182 | 0.204 | 0.188 | 0.166 | 0.096 |
| Cell current error with the code held over temperature and supplies | at most 10% | 0.62 (0.62 to 5.95) | 1.15 (0.58 to 5.26) | 1.15 (0.58 to 7.53) | 0.84 (1.00 to 6.87) | 2.47 |
| least of the VDS of the DAC's switched-on sinks and of their cascode, the VG driver's VSD and the bias diode cascode's VDS, over the corner and the eight vertices, with the code found at the corner held | at least 0.2 V | 0.359 | 0.262 | 0.262 | 0.397 | 0.062 |
| Phase margin of the gate-bias loop | at least 45 deg | 62.2 | 62.0 | 76.1 | 63.6 | 17.0 |
| lv peak of the bias path at power-up | at most 1.6 V | 1.359 | 1.227 | 1.192 | 1.480 | 0.120 |
| VG after power-up against its operating point | at most 1 mV | 0.0002 | 0 | 0.0001 | 0.0003 | 0.9997 |
| Cell current error, DC search, 20 samples, high mode | at most 10% | 0.31 to 4.91 over 20 samples |  |  |  | 5.09 |
| Code of the DC search, 20 samples, high mode | at least 1 and at most 30 | 14 to 20 over 20 samples |  |  |  | 10 |
| Cell current error, DC search, 20 samples, low mode | at most 10% |  |  |  | 0.48 to 8.87 over 20 samples | 1.13 |
| Code of the DC search, 20 samples, low mode | at least 1 and at most 30 |  |  |  | 12 to 20 over 20 samples | 10 |
| Cell current error, DC search, 20 samples, mid mode | at most 10% |  |  | 0.57 to 7.63 over 20 samples |  | 2.37 |
| Code of the DC search, 20 samples, mid mode | at least 1 and at most 30 |  |  | 13 to 21 over 20 samples |  | 9 |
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
| Cell current error after calibration by the logic, high mode | at most 10% | 0.83 |  |  |  | 9.17 |
| Cell current error after calibration by the logic, low mode | at most 10% | 0.71 |  |  |  | 9.29 |
| Cell current error after calibration by the logic, mid mode | at most 10% | 1.80 |  |  |  | 8.20 |
| Least Rollett K, 0.1 to 6 GHz, high mode | at least 1 |  |  |  | 15.81 | 14.81 |
| Least Rollett K, 0.1 to 6 GHz, low mode | at least 1 |  |  |  | 57.85 | 56.85 |
| Least Rollett K, 0.1 to 6 GHz, mid mode | at least 1 |  |  |  | 45.28 | 44.28 |
| Phase margin of the gate-bias loop, high mode | at least 45 deg |  | 61.2 |  |  | 16.2 |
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
| Cell current error after calibration | sf_cold_high | 0.46 | at most 10% | 9.54 |
| Cell current error after calibration | sf_hot_low | 0.47 | at most 10% | 9.53 |
| Cell current error after calibration | sf_hot_high | 0.07 | at most 10% | 9.93 |
| Output P1dB | sf_hot_low | 16.43 | at least 15 dBm | 1.43 |
| Output P1dB | ss_hot_bcs | 15.99 | at least 15 dBm | 0.99 |
| PAE at P1dB | ss_hot_bcs | 22.63 | at least 15% | 7.63 |
| Driver lv peak at the P1dB step | ff_cold_wcs | 1.467 | at most 1.6 V | 0.133 |
| Driver lv peak at the P1dB step | sf_hot_high | 1.538 | at most 1.6 V | 0.062 |
| Driver lv peak at the P1dB step | fs_hot_high | 1.537 | at most 1.6 V | 0.063 |
| Driver lv peak at the P1dB step | ss_cold_high | 1.514 | at most 1.6 V | 0.086 |
<!-- end crossings -->

## Power sweep

The pa bench finds the code by a DC search as the SAR would, then drives RFIN with a
1.732 GHz tone in steps from -27 dBm of available power, each step held for 3 ns and
measured over four whole cycles. P1dB is taken against the small-signal gain of the
same sweep, and PAE uses the available source power as its input power. The crosses
mark P1dB and the PAE there, as the bench found them.

![Output power, gain and PAE against available input power](datasheet_pa.png)

<!-- table source_pa -->
Source: pa bench of the sign-off run of commit 5ef93fa at each corner, extracted core, read from pa_steps.csv.
<!-- end source_pa -->

## Stability

Rollett K and mu come from the S-parameters of the whole circuit at its quiescent
point, from 0.1 to 6 GHz. K is lowest between 1.675 and 1.75 GHz and is at least 19.1
(ff_cold; 15.8 there in the high mode). With the core as Magic extracts it, one device a
finger (sp_fingers bench), it is at least 33.5 (ff_cold). At the crossings ss_hot_bcs and
ff_cold_wcs, where the MIMs' corner runs against the transistors', and at ss_cold_high
and ff_hot_low, K is at least 36.7 in every mode and 65.3 on the per-finger netlist
(`signoff sim` of the sp and sp_fingers benches with those corners added to a scratch
copy of signoff/duitap.toml, commit 214a549).
mu is above 1 at every frequency and comes closest at 0.1 GHz (1.0006 to 1.0009),
where S21 is below -90 dB and the output reflects almost everything (|S22| is 0.999).
S11 is below -10 dB from 1.525 to 1.95 GHz at every corner.

![Rollett K, mu and S11](datasheet_stability.png)

<!-- table source_sp -->
Source: sp bench of the sign-off run of commit 5ef93fa at each corner (duitap.s2p), extracted core, quiescent.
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
| tt | -0.28% | -9.64 to +7.81% | 4.84% | -0.24% | -4.72 to +5.76% | 2.41% |
| ss_hot | -0.56% | -9.56 to +7.15% | 4.58% | -0.50% | -4.99 to +5.84% | 2.41% |
| ss_cold | -1.15% | -11.38 to +7.20% | 5.21% | -1.08% | -5.38 to +4.36% | 2.27% |
| ff_cold | +0.11% | -9.87 to +8.48% | 5.18% | +0.14% | -4.82 to +5.76% | 2.69% |
| every run | larger error 11.38% | | | larger error (iq_cal) 5.84% | | |
<!-- end uncal -->

![Cell current error with the code held at 16 and after calibration](datasheet_uncal.png)

<!-- table source_uncal -->
Source: `make uncal` at commit 214a549 (uncal deck, 84 runs, extracted core) and the cal bench of the sign-off run of commit 5ef93fa.
<!-- end source_uncal -->

Held at 16, the nominal cells idle within 1.2% of their target at every corner
(+0.11% at ff_cold to -1.15% at ss_cold): the bias diode is cascoded like the cells, so
the ratio holds over process and the code is left to correct mismatch. Mismatch spreads
the cells by a sigma of 4.6 to 5.2% at each corner, from 11.4% low (ss_cold) to 8.5%
high (ff_cold). After calibration the sigma is 2.3 to 2.7% and every cell is within
5.9% of its target. Twenty fixed-seed samples give an uncertain sigma: the kit draws
each device's offsets in turn, and one extra hv device placed ahead of the cells, with
no other change, moved the held sigma at tt from 2.53% to 4.45% (scratch runs of the
uncal deck on the netlists of commit f5f8056), so the 2.5 to 2.9% that the runs of
commit 6c0dde9 gave, and the comparison with the 4.4 to 4.9% of commit 770f767 before
the DAC's sinks took their gate from the mode copy's diode, show those draws as much as
the circuits.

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
| tt | 16 | A -0.28%, B -0.28% | A -0.62%, B -0.62% | -4.64 to +5.95% | -1.09 to +0.93% |
| ss_hot | 16 | A -0.56%, B -0.56% | A -1.15%, B -1.15% | -3.05 to +5.26% | -1.75 to +0.90% |
| ss_cold | 16 | A -1.15%, B -1.15% | A -1.15%, B -1.15% | -3.05 to +7.53% | -0.60 to +1.82% |
| ff_cold | 16 | A +0.12%, B +0.12% | A +0.84%, B +0.84% | -4.24 to +6.87% | -1.07 to +2.03% |
| every run | | | larger error (hold_iq) 7.53% | | |
<!-- end hold -->

<!-- table source_hold -->
Source: hold bench of the sign-off run of commit 5ef93fa, 84 runs, extracted core.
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
| LTE-M, 6 resource blocks in 1.4 MHz | 15.33 dBm | 14.32 dBm | 15.31 dBm | 13.52 dBm |
| NB-IoT, 12 subcarriers of 15 kHz | 14.13 dBm | 6.44 dBm | 7.70 dBm | 12.30 dBm |
<!-- end radio -->

![ACLR and EVM of both uplinks against average output power at each corner](datasheet_radio.png)

<!-- table source_radio -->
Source: pa bench of the sign-off run of commit 5ef93fa at each corner, its model tables (extracted core) through duitap/radio.py; the curves are drawn by tools/radio_curves.py from the same tables.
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
| nominal (1.00 x) | tt | 91.5 | 17.31 | 24.9% | 1.2% | 25.4 / 42.1 | 8.1% | 41.0 / 42.7 | 5.76% | 12 to 21 |
| nominal (1.00 x) | ss_hot | 82.6 | 16.52 | 22.6% | 1.2% | 25.4 / 38.7 | 8.4% | 42.8 / 39.4 | 5.84% | 13 to 21 |
| nominal (1.00 x) | ss_cold | 81.9 | 17.09 | 25.7% | 1.2% | 25.2 / 38.2 | 8.9% | 42.7 / 38.7 | 5.38% | 12 to 21 |
| nominal (1.00 x) | ff_cold | 99.9 | 16.83 | 23.1% | 1.0% | 24.9 / 44.8 | 7.8% | 39.1 / 45.3 | 5.76% | 12 to 21 |
| high (1.15 x) | tt | 97.4 | 16.68 | 22.9% | 1.1% | 28.2 / 42.1 | 8.0% | 42.9 / 42.7 | 5.57% | 13 to 21 |
| high (1.15 x) | ss_hot | 89.2 | 15.90 | 20.8% | 1.2% | 28.9 / 38.7 | 8.3% | 44.7 / 39.4 | 5.86% | 13 to 21 |
| high (1.15 x) | ss_cold | 88.5 | 16.50 | 23.6% | 1.1% | 28.5 / 38.2 | 8.6% | 44.2 / 38.7 | 4.48% | 13 to 21 |
| high (1.15 x) | ff_cold | 106.1 | 15.84 | 19.9% | 1.0% | 27.9 / 44.8 | 7.5% | 40.6 / 45.3 | 5.53% | 12 to 21 |
| low (0.50 x) | tt | 48.9 | none (19.14 dBm at +8 dBm of drive) |  | 1.7% | 16.2 / 23.9 | 10.0% | 36.2 / 26.2 | 7.74% | 10 to 21 |
| low (0.50 x) | ss_hot | 44.6 | none (17.82 dBm at +8 dBm of drive) |  | 1.7% | 16.7 / 22.6 | 10.2% | 38.3 / 25.1 | 7.34% | 10 to 21 |
| low (0.50 x) | ss_cold | 44.0 | 19.18 | 28.9% | 1.9% | 16.5 / 21.5 | 10.8% | 37.6 / 23.3 | 6.26% | 10 to 22 |
| low (0.50 x) | ff_cold | 53.3 | none (19.94 dBm at +8 dBm of drive) |  | 1.6% | 15.6 / 25.1 | 9.9% | 34.2 / 27.0 | 8.44% | 10 to 21 |
| mid (0.65 x) | tt | 55.4 | 18.97 | 28.5% | 1.6% | 18.8 / 23.8 | 9.8% | 37.6 / 25.6 | 7.22% | 11 to 21 |
| mid (0.65 x) | ss_hot | 50.8 | none (17.93 dBm at +8 dBm of drive) |  | 1.7% | 19.2 / 22.4 | 10.1% | 39.7 / 24.6 | 6.84% | 11 to 21 |
| mid (0.65 x) | ss_cold | 49.7 | 18.54 | 29.9% | 1.9% | 19.0 / 21.4 | 10.7% | 39.0 / 22.9 | 5.83% | 11 to 22 |
| mid (0.65 x) | ff_cold | 59.5 | 19.39 | 31.1% | 1.6% | 18.1 / 25.0 | 9.8% | 35.4 / 26.6 | 7.67% | 11 to 21 |
<!-- end modes -->

<!-- table modes_rows -->
| Mode | Corner | Trip over target | Replica headroom (V) | Least K | Bias loop phase margin |
|---|---|---|---|---|---|
| nominal | tt | 1.16% | 0.182 | 57.7 | 62.2 deg |
| nominal | ss_hot | 1.27% | 0.204 | 272.0 | 62.0 deg |
| nominal | ss_cold | 0.89% | 0.188 | 168.0 | 76.1 deg |
| nominal | ff_cold | 1.36% | 0.166 | 19.1 | 63.6 deg |
| high | tt | 1.01% | 0.201 | 52.8 | 61.4 deg |
| high | ss_hot | 1.30% | 0.230 | 279.8 | 61.2 deg |
| high | ss_cold | 0.85% | 0.209 | 175.7 | 76.4 deg |
| high | ff_cold | 1.16% | 0.183 | 15.8 | 62.8 deg |
| low | tt | 1.88% | 0.109 | 126.7 | 65.0 deg |
| low | ss_hot | 1.81% | 0.116 | 388.3 | 64.8 deg |
| low | ss_cold | 1.74% | 0.116 | 237.2 | 75.0 deg |
| low | ff_cold | 2.65% | 0.103 | 57.9 | 66.0 deg |
| mid | tt | 1.65% | 0.133 | 105.7 | 64.3 deg |
| mid | ss_hot | 1.58% | 0.143 | 366.9 | 63.9 deg |
| mid | ss_cold | 1.35% | 0.139 | 227.2 | 75.4 deg |
| mid | ff_cold | 2.14% | 0.124 | 45.3 | 65.4 deg |
<!-- end modes_rows -->

<!-- table source_modes -->
Source: `make modes` at commit 214a549 (the cal bench's 84 runs, and the trip, sp, loop and pa benches at each corner, in every mode; extracted core).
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
| ff_cold | P1dB input (sign-off) | 1.505 V (largest lv) | | 3.468 V | |
| ff_cold | 3 dB above its P1dB input (-0.4 dBm) | 1.575 V at 45 deg | 1.606 V at 90 deg | 3.741 V at 270 deg | -36.3 dB |
| tt | 3 dB above its P1dB input (+2.3 dBm) | 1.459 V at 90 deg | 1.600 V at 90 deg | 3.626 V at 270 deg | -39.0 dB |
| ss_hot | 3 dB above its P1dB input (+4.0 dBm) | 1.500 V at 45 deg | 1.532 V at 90 deg | 3.362 V at 315 deg | -42.1 dB |
| ss_cold | 3 dB above its P1dB input (+0.6 dBm) | 1.470 V at 90 deg | 1.502 V at 90 deg | 3.442 V at 315 deg | -40.2 dB |
<!-- end rugged -->

<!-- table source_rugged -->
Source: rugged bench of the sign-off run of commit 5ef93fa at ff_cold, and `make rugged-overdrive` at commit 214a549, extracted core.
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
| 0.50 | 0.0 ohm | 1 uohm, a1 0.500 | 17.42 dBm | 25.27% | 0.00 points | 0.000 points |
| 0.50 | 0.5 ohm | 0.5 ohm, a1 0.500 | 17.20 dBm | 24.46% | 0.81 points | 0.000 points |
| 0.50 | 1.0 ohm | 1 ohm, a1 0.500 | 16.98 dBm | 23.70% | 1.57 points | 0.000 points |
| 0.50 | 1.5 ohm | 1.5 ohm, a1 0.500 | 16.76 dBm | 22.92% | 2.35 points | 0.000 points |
| 0.50 | 2.0 ohm | 2 ohm, a1 0.500 | 16.53 dBm | 22.18% | 3.09 points | 0.000 points |
| 0.46 | 0.0 ohm | 1 uohm, a1 0.460 | 17.40 dBm | 25.14% | 0.00 points | 0.000 points |
| 0.46 | 0.5 ohm | 0.5 ohm, a1 0.460 | 17.18 dBm | 24.35% | 0.79 points | 0.002 points |
| 0.46 | 1.0 ohm | 1 ohm, a1 0.460 | 16.96 dBm | 23.58% | 1.56 points | 0.004 points |
| 0.46 | 1.5 ohm | 1.5 ohm, a1 0.460 | 16.74 dBm | 22.82% | 2.32 points | 0.006 points |
| 0.46 | 2.0 ohm | 2 ohm, a1 0.460 | 16.51 dBm | 22.08% | 3.06 points | 0.008 points |
<!-- end ra -->

![PAE loss at P1dB against R_A](datasheet_ra.png)

<!-- table source_ra -->
Source: `make ra-sweep` at commit 214a549 (pa bench at tt through tools/ra_sweep.py, extracted core, 10 runs).
<!-- end source_ra -->

The transistors lose PAE in proportion to R_A, about 1.55 points and 0.45 dB of P1dB
per ohm, at either a1. Between the runs at 0 and 0.5 ohm lies the nominal 0.25 ohm,
where the sweep interpolates to 17.31 dBm and 24.87%, against 17.31 dBm and 24.86% in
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
the row. Each unit's hv gate plate reaches its side's cascode gate bus through two
200 ohm rppd resistors, 25 ohm a side, which damp the cascode gate network. The script
writes the drawn widths and cut counts of those paths to
build/layout/pa_core_em.json, from which the pa bench takes em_ratio (0.66 at most, at
tt, in the sign-off run of commit 5ef93fa). The picture is made by `make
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
README records the CPU time of the project's CI runs. The runs outside CI were made at
commit 214a549; the core's extraction at the sign-off run's commit differs from that
commit's only in its wiring capacitances to vss, by at most 0.5%, and they were not
made again.

<!-- table runs -->
| Run | Command | Commit | CPU time | Wall time |
|---|---|---|---|---|
| Sign-off run (characteristics, curves, stability) | `make test` | 5ef93fa | in the README | |
| modes, cal | `signoff sim signoff/duitap.toml cal --at mode=0,1,2,3 --samples 20 -j 3 --out build/sheet/modes/cal` | 214a549 | 30.8 min | 11.8 min |
| modes, trip sp loop | `signoff sim signoff/duitap.toml trip sp loop --at mode=0,1,2,3 --samples 0 -j 3 --out build/sheet/modes/rows` | 214a549 | 7.1 min | 2.5 min |
| modes, pa | `signoff sim signoff/duitap.toml pa --at mode=0,1,2,3 --samples 0 -j 3 --out build/sheet/modes/pa` | 214a549 | 16.9 min | 6.0 min |
| rugged, 3 dB past P1dB | `RUGGED_OVERDRIVE_DB=3 signoff sim signoff/duitap.toml rugged --corner ff_cold,tt,ss_hot,ss_cold -j 3 --out build/sheet/rugged` | 214a549 | 11.2 min | 5.5 min |
| R_A sweep at a1 = 0.5 | `signoff sim tools/datasheet.toml pa_tap --corner tt --at comb_ra=0,0.5,1,1.5,2 --at comb_a1=0.5 -j 2 --out build/sheet/ra/a1_0.5` | 214a549 | 3.7 min | 2.2 min |
| R_A sweep at a1 = 0.46 | `signoff sim tools/datasheet.toml pa_tap --corner tt --at comb_ra=0,0.5,1,1.5,2 --at comb_a1=0.46 -j 2 --out build/sheet/ra/a1_0.46` | 214a549 | 3.5 min | 2.2 min |
| uncal, nominal | `signoff sim tools/datasheet.toml uncal --samples 0 -j 6 --out build/sheet/uncal_nominal` | 214a549 | 0.3 min | 0.2 min |
| uncal, samples | `signoff sim tools/datasheet.toml uncal --samples 20 -j 6 --out build/sheet/uncal_samples` | 214a549 | 2.1 min | 0.5 min |
<!-- end runs -->
