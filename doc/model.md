# Complex-baseband model

duitap/model.py models the amplifier as two sections in cascade. The drive section holds
the balun, the driver and the interstage, loaded by both cells' gates. The cells section
holds the cells, the drain routes and the combiner into 50 ohm. The differential
cell-gate voltage is the interface between them, so the cells' nonlinear input is
counted once, as the load of the drive section. Each section is an AM-AM and AM-PM table
that the pa bench sweeps on transistors at its own corner, and the model holds no memory.

A section turns a complex envelope x into y = f(|x|) exp(j(arg x + phi(|x|))). Between the
swept points the gain in dB and the phase are cubic splines against the input level in
dB, with zero slope at the first point. Below the first point the gain and phase are
held, so the section is linear there. An input above the last point is refused rather
than extrapolated. The model's own power sweep therefore ends at the drive table's last
point, or earlier where the cells table ends below the drive's output, and
tools/model_records.py says so when it does.

## Figures

The pa bench prints these figures at every corner. Each comes from the model.

| Figure | Definition |
|---|---|
| model_p1db_dbm | output P1dB, with the input as the source's available power (Vs^2 / (8 x 50 ohm), Vs the open-circuit peak amplitude) and the output as the fundamental into 50 ohm |
| model_err_db | absolute difference between model_p1db_dbm and the transistors' P1dB of the same run |
| model_im3_dbc | larger third-order product against the weaker tone, for two equal tones 1 MHz apart whose output power together is 10 dB below model_p1db_dbm |

P1dB is found by duitap/measure.py on a 0.01 dB grid over the drive table, against the
mean gain of the table's first three points, which are the bench's first three drive
levels. The two tones are counted in output power as a single tone is, so each tone is
13 dB below P1dB. The envelope is sampled at 1024 points over one beat period, so every
product falls on a bin of its FFT.

## Table files

The pa bench writes section_drive.csv and section_cells.csv into its run folder at each
corner, and pa_steps.csv with the whole chain's steps. A table begins with its title and
its point count:

```
# duitap section drive at tt
# points = 17
input_v,output_v,phase_deg
0.0282508033,0.0652852175,154.530438
0.0399050812,0.0922623823,154.35434
```

| Column | Drive section | Cells section |
|---|---|---|
| input_v | open-circuit peak amplitude of the source (V) | differential peak amplitude at the cell gates (V) |
| output_v | differential peak amplitude at the cell gates (V) | peak amplitude at RFOUT into 50 ohm (V) |
| phase_deg | phase of the output against the input, unwrapped (degrees) | the same |

pa_steps.csv has the title `# duitap pa steps at CORNER`, the point count and the columns
pin_dbm, pout_dbm, phase_deg and pdc_w. The readers refuse, with the file and line, a
file that is cut short or lacks rows that its count gives, a negative amplitude, input
amplitudes that are not strictly increasing, a phase that jumps by 180 degrees or more
between rows, a value that is not finite, and a title that names another section or
corner.

## Using the model

| Call | Returns |
|---|---|
| `model.Section(input_v, output_v, phase_deg, name, corner)` | a section from its swept points |
| `model.Section.from_phasors(input_phasor, output_phasor, name, corner)` | a section from complex phasors, phase unwrapped |
| `model.write_table(path, section)`, `model.read_table(path, name, corner)` | the table file of a section |
| `model.write_steps(path, pin_dbm, pout_dbm, phase_deg, pdc_w, corner)`, `model.read_steps(path, corner)` | the whole chain's steps |
| `model.figures(drive, cells, transistor_p1db_dbm)` | model_p1db_dbm, model_err_db and model_im3_dbc |
| `model.Chain(drive, cells)` | the cascade, with `p1db()`, `im3()`, `two_tone()`, `tones()` and `sweep()` |
| `radio.signals()` | the seeded LTE-M and NB-IoT uplinks (`Uplink`), each filtered to its channel |
| `radio.sweep(chain, uplink, start_dbm)` | ACLR and EVM against average output power, up to the tables' end |
| `radio.linear_power(curves)` | the highest power up to which ACLR >= 30 dB and EVM <= 17.5% hold at every lower point |
| `radio.figures(drive, cells)` | plin_ltem_dbm and plin_nbiot_dbm, the curves, and the message of an uplink that got no figure |

The uplinks take the amplifier as memoryless, as its sections are: `radio.sweep` reads
the chain once as a complex gain on a fine grid of source amplitudes and applies it to the
record, after checking it against a stretch of the record sent through the chain itself.

Every refusal raises duitap.measure.MeasureError with a message that names the file or
the section.

## Records

The records below are too long for CI. `make model-records` runs the pa bench at the four
corners and then tools/model_records.py, which writes the model records and their
pictures. `make cal-spread` runs the cal and trip benches and then tools/cal_spread.py,
which writes the calibration spread. Each tool replaces only its own section here, and
you can point either at other run folders (`--help`).

## Model records

These records were written by tools/model_records.py at commit 214a549 with uncommitted
changes, from the section tables in build/signoff/duitap.sim.pa/spec/pa that `signoff
sim signoff/duitap.toml pa` wrote at each corner. Every figure below comes from the
model, except the column marked transistors, which comes from the same run's whole-chain
steps. The core that each run simulated is named in the table.

| Corner | Core | P1dB, transistors | P1dB, model | Difference | Gain, model | AM-PM at P1dB, model | Both tones out | IM3, model | IM5, model |
|---|---|---|---|---|---|---|---|---|---|
| tt | extracted core | 17.31 dBm | 17.34 dBm | +0.03 dB | 19.01 dB | +4.2 deg | 7.34 dBm | -26.9 dBc | -50.9 dBc |
| ss_hot | extracted core | 16.52 dBm | 16.54 dBm | +0.03 dB | 16.51 dB | +20.5 deg | 6.54 dBm | -24.4 dBc | -51.1 dBc |
| ss_cold | extracted core | 17.09 dBm | 17.14 dBm | +0.05 dB | 20.41 dB | +13.9 deg | 7.14 dBm | -25.2 dBc | -48.8 dBc |
| ff_cold | extracted core | 16.83 dBm | 16.88 dBm | +0.05 dB | 21.22 dB | -8.7 deg | 6.88 dBm | -31.9 dBc | -51.3 dBc |

P1dB is taken against the mean gain of the first three table points, as the pa bench
takes it from its steps. The two tones are 1 MHz apart and carry together an output
power 10 dB below the model's P1dB, so each is 13 dB below it. IM3 and IM5 are the
larger product of each order against the weaker tone.

At the bench's own drive levels up to P1dB the model's output differs from the
transistors' by at most 0.17 dB (ff_cold).

![AM-AM and AM-PM of the model against the transistors' steps](model_am.png)

A single tone passes the model as a single tone, because the model holds no memory and
no harmonics. Its spectrum shows the floor of the computation, and the two-tone spectrum
shows the products that the tables predict. Lines below -120 dBc are drawn at -120 dBc.

![Single-tone and two-tone spectra of the model at 10 dB back-off](model_spectra.png)

## Calibration spread

These records were written by tools/cal_spread.py at commit 214a549 with uncommitted
changes from the logs of `signoff sim signoff/duitap.toml cal` in
build/signoff/duitap.sim.cal/spec/cal and of the trip bench in
build/signoff/duitap.sim.trip/spec/trip. The figures marked model come from 1000 seeded
draws (seed 1) at each corner through a model of the calibration loop, and those marked
transistors from the cal bench's runs.

Each draw takes a cell's current as base + code x step, with base and step drawn from
the mean and covariance of the corner's mismatch samples (the nominal run, which carries
no mismatch, is left out of every spread). The SAR keeps each trial bit while the
replica's share stays below the trip, 9.8 mA x (1 + trip offset), with the trip offset
from the trip bench. The cells run 0.4% above the replica's share (the core bench's
systematic error) plus a random error of 2.21% sigma. That sigma is the samples' error
about their corner's mean (2.31% sigma, pooled over the corners) with the quantisation
of one LSB (0.68% sigma) taken out in quadrature. Cells A and B split about their mean
by the samples' own A-to-B ratio (1.78% sigma), and each draw's error is the larger of
the two, as iq_err_pct is.

| Corner | Trip offset | Runs | Worst, transistors | Codes, transistors | Mean, model | Worst, model | Codes, model | Within 10%, model |
|---|---|---|---|---|---|---|---|---|
| tt | 1.16% | 21 | 5.76% | 12 to 21 | 2.59% | 10.20% | 10 to 26 | 99.90% |
| ss_hot | 1.27% | 21 | 5.84% | 13 to 21 | 2.64% | 9.21% | 9 to 28 | 100.00% |
| ss_cold | 0.89% | 21 | 5.38% | 12 to 21 | 2.52% | 8.17% | 8 to 26 | 100.00% |
| ff_cold | 1.36% | 21 | 5.76% | 12 to 21 | 2.66% | 8.97% | 10 to 26 | 100.00% |

Over all 4000 draws, 99.98% lie within 10% and 0 end at code 0 or 31. The worst draw is
10.20% at tt (code 21, base 5.86 mA, step 0.228 mA, replica-to-cell error +7.41%). The
transistors' worst of 84 runs is 5.84%.

| Error | Model draws | Transistor runs |
|---|---|---|
| 0 to 1% | 516 | 13 |
| 1 to 2% | 1095 | 20 |
| 2 to 3% | 1042 | 24 |
| 3 to 4% | 642 | 11 |
| 4 to 5% | 376 | 12 |
| 5 to 6% | 210 | 4 |
| 6 to 7% | 86 | 0 |
| 7 to 8% | 25 | 0 |
| 8 to 9% | 6 | 0 |
| 9 to 10% | 1 | 0 |
| 10 to 11% | 1 | 0 |

![Calibrated-current error of the model and of the transistors](cal_spread.png)
