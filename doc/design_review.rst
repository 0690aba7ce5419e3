Design review
=============

The plan was reviewed before design work, from the specification and the plan
alone, and again by a second reading of the plan. The first landing was then
reviewed from its netlists and runs, and the change of the cells to driven,
neutralized cascodes at 490 x IREF was given, with the specification alone, to
one more independent reading before it was built. The signed-off landing was
read again for what its rows could not see, and the cascoded bias that came of
it had its own independent reading. Each finding below is a concrete failing
case, and the last column names the bench figure, row or test of this project
that shows the fix.

Figures come from the extracted power core (the schematic of every other block)
in the sign-off run recorded in the README, unless a figure is marked as a
schematic or scratch run.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The cells need about 4 mW at their gates at P1dB. A driver at 9 mA a
       side tops out near 3.2 mW, so P1dB is set by the driver (about 16 dBm
       at tt, 14.5 dBm at ss_hot), and 1.26 V plus the swing exceeds the lv
       rating.
     - serious
     - Driver at 8 x IREF (about 21 mA a side) into 23 ohm through a 0.5 nH
       interstage primary, so the gate swing is about 2.5 times the drain
       swing, and the cells' driven cascode gates replaced their gate
       terminations (findings L1 and L2).
     - pa bench: ``p1db_dbm`` at every corner, row driver_peak
   * - 2
     - An hv PMOS from VDD_PA against a 100 uA sink charges the compare node
       to about VDD_PA - 0.15 V on any trial above target, which puts 1.75 V on
       the lv comparator at ff_cold.
     - serious
     - The replica's share is folded into the VDD domain by an lv NMOS mirror
       and compared with 5 x IREF from a PMOS on VDD.
     - cal bench: ``sense_peak_v`` in every run (1.14 V at ff_cold, below
       VDD)
   * - 3
     - With the diode's lv drain at VG and the cells' near 0.8 to 1.1 V, DIBL
       puts the tt code at 5 to 10, and a one-finger diode (7.4 mV sigma)
       sends samples to code 0 with 10 to 20% error.
     - fatal
     - Diode of 4 fingers, 1/35 of a side; I_base (85 uA) and I_LSB (5 uA)
       set from a tt DC sweep of the drawn diode, so the tt code is 16.
     - cal bench: ``code`` (9 to 27 over 84 runs), row iq_cal
   * - 4
     - A diode-connected hv PMOS holds the replica's hv drain near 0.9 V, so
       its cascode is at the edge of triode and its lv drain sits 0.1 to 0.2 V
       below the cells', which sets both cells 2 to 12% high.
     - fatal
     - A source follower level-shifts the mirror gate, so the replica's hv
       drain sits 0.23 to 0.27 V under VDD_PA. The output mirror has a
       cascode on the gate line, so both mirror halves see one VSD.
     - cal bench: ``rep_lv_drain_v`` and ``cell_lv_drain_v`` (0.830 and
       0.835 V at tt); trip bench: row replica_headroom
   * - 5
     - The ideal-transformer ratio of 1.6 presents about 180 ohm to each cell
       and gives 13 dBm at tt.
     - fatal
     - Tuned windings: L1 2.95 nH, L2 3.0 nH, K 0.75, a series MIM in the
       secondary loop and a parallel MIM across each cell's drains.
     - tests/test_passives.py: combiner efficiency 74.2% (bound 76.7%), cell
       loads 84.4 - 10.3j and 87.5 - 15.2j ohm; pa bench ``p1db_dbm``
   * - 6
     - The passive losses were booked above the bound x/(1 + sqrt(1 + x))^2.
     - minor
     - Balun, interstage and combiner are booked at -1.5 dB each.
     - tests/test_passives.py prints each network's efficiency against its
       bound; pa bench ``gain_bo10_db``
   * - 7
     - Pulling the replica's cascode gate low after DONE also switches off
       both cells.
     - serious
     - The replica stays on after DONE and shares the cells' cascode gate.
     - top bench: ``gain_db`` after DONE at every corner (row function)
   * - 8
     - 84 cal runs at 1 min, the pa and top runs and fault reruns make about
       154 CPU-minutes, beyond the CI limit on two cores.
     - serious
     - The cal deck stops 100 ns after DONE, and no fault reruns iq_cal.
       With the extracted core a cal run takes about 15 CPU-seconds, a pa
       sweep up to about 1.9 CPU-minutes (each ends 4 dB past compression)
       and a top run about 1.2 CPU-minutes. The whole CI took 45.8 and 52.0
       CPU-minutes in two runs of the same netlists, over the 45 of its
       budget; it stays open (doc/failures.md).
     - CI log: the whole sign-off time, recorded in the README
   * - 9
     - Cells A and B in antiphase carry no current in the series loop, so K at
       RFIN and RFOUT cannot show an oscillation there.
     - minor
     - The sp bench probes the odd mode at the drains.
     - row odd_mode: ``odd_margin_ohm`` at every corner
   * - 10
     - The SAR keeps a bit while the replica is below the threshold, so the
       final current lies within one LSB below it. With the threshold half an
       LSB below target the error runs from -1.5 to -0.5 LSB, and the 5 x IREF
       reference carried no offset.
     - serious
     - The sensor adds the offset. Its input mirror has 104 fingers against
       the output's 8, so with the mirrors' own errors the trip lies 1.5 to
       1.9% above 490 x IREF / 8 (half an LSB is about 1.5% at the tt code).
       The logic adds none.
     - trip bench: row trip_offset (1.56% at tt); row iq_cal

Review of the first landing
---------------------------

The first landing met its rows at tt only. These findings were read from its
netlists and runs, and findings L7 to L10 were met while the repairs were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - P1dB and PAE collapse when hot: 13.2 dBm and 13.5% at ss_hot, with a
       soft knee that begins about 5 dB below the P1dB drive.
     - fatal
     - The pa bench splits the compression at the P1dB step between the drive
       chain and the cells. At ss_hot the cells took 0.74 dB of the 1 dB,
       with both their devices in triode at the current peak. A higher load,
       the interstage tap bypass and a larger cascode-gate bypass gave
       14.2 dBm, and three changes of the cascode and bias gave at most
       15.4 dBm (doc/failures.md). The cells now have driven, neutralized hv
       cascodes and a bias of 490 x IREF (third table). In the CI of commit
       21f85d1 (trapezoidal rule) P1dB is 16.81 dBm and PAE 23.9% at ss_hot,
       and at least 16.81 dBm and 23.4% at every corner. At the crossings
       P1dB is at least 15.94 dBm (ss_hot_bcs).
     - rows p1db and pae at every corner; pa bench ``drive_compression_db``
       and ``cell_compression_db``
   * - L2
     - The driver's lv devices see 1.78 V at tt and 1.92 V at ff_cold at the
       P1dB step, against a 2.0 V breakdown.
     - serious
     - The interstage was retuned from a probe of the driver's own output
       admittance, so the driver saw about 40 ohm, and then to 23 ohm with
       the driver at 8 x IREF, because with both supplies high its drain
       still reached 1.645 V (doc/failures.md). At the P1dB step the
       worst peaks are 1.455 V on the driver (tt), 1.329 V on a cell's
       lv device and 3.380 V on an hv cascode (ff_cold), and the driver's
       peak is at most 1.543 V at the crossings. With 3 dB more drive they
       reach 1.542, 1.490 and 3.558 V (README).
     - rows driver_peak and cell_lv_peak (at most 1.6 V) and cell_hv_peak
       (at most 3.6 V) at every corner
   * - L3
     - Pq is 93.1 mW of the 100 mW limit at tt, so a repair that spends
       power has no room.
     - serious
     - The bias target fell from 700 to 490 x IREF with the driven cascodes,
       after the independent reading of the third table (78.3 mW at tt). The
       driver's retune for L2 and the two-unit replica then added 13 mW, and
       Pq is 91.4 mW at tt.
     - row pq
   * - L4
     - The trip follows NMOS/PMOS skew, because an NMOS fold of the replica's
       share is compared with a PMOS copy of IREF. At the skewed crossings
       the trip lay from -10% to +5.9%, and the calibrated cells were up to
       20% low (sf_hot_high).
     - fatal
     - The output mirror's cascode takes its gate from an hv PMOS diode hung
       from the replica's drain, the comparator's reference is the reference
       PMOS diode itself, and the fold runs at the IREF diode's density, so
       each mirror output sits at its partner's drain voltage at the trip.
       The trip is 1.52 to 1.82% over target at the four corners and 1.32 to
       1.82% at the twelve crossings.
     - row trip_offset at every corner; signoff/crossings.toml keeps trip
       at the eight sf and fs crossings and cal at the three that failed
   * - L5
     - The RF nets outside the core carry no wire load.
     - minor
     - Each long net of drv and duitap_analog has a capacitor commented as an
       estimate (driver gates and drains, the interstage-to-gate feeds, the
       cascode-gate line). The drawn core carries its own extracted wiring
       (2.65 pF in all) in place of estimates.
     - every bench; spice/drv.sp and spice/duitap.sp
   * - L6
     - The source follower and the hv PMOS mirror close a loop around the
       replica's drain, and its stability is not shown.
     - serious
     - The loop bench copies the sensor with a 0 V source ahead of the
       follower's gate and reads the loop gain. The margin is 98.5 degrees
       or more at every corner and 69.7 degrees or more at the crossings.
     - row sensor_loop at every corner
   * - L7
     - The first extraction of the drawn core gave the odd mode -422 ohm at
       17.3 GHz at tt, from 78 fF a side of wiring between each hv drain and
       its lv drain node.
     - fatal
     - The Metal2 straps cover only the finger ends and the drain buses run
       above the row, so the coupling is 58 to 59 fF a side.
     - row odd_mode on the extracted core (15.9 ohm or more)
   * - L8
     - The first loop bench injected through a 0 V source placed in the
       product's sensor.
     - minor
     - The bench instantiates a renamed copy of the simulated sensor with the
       source, and the product's sensor has none.
     - loop bench
   * - L9
     - A single 25 pF cascode-gate bypass exceeds the kit's largest MIM plate
       (MIM.g).
     - minor
     - Four plates of 65 um by 65 um.
     - drc of signoff/pa_core.toml
   * - L10
     - The neutralization plates, first sized at 700 x IREF (13.75 um), drive
       K negative at ss_cold on the extracted core at 490 x IREF with 10%
       more area.
     - serious
     - The plates were 12.8 um, where 15% less area left K at 1.82 (ff_cold)
       and 15% more 17.0 (ss_cold) on that extracted core. The strapped core
       of the later review doubled each drain's wiring to its own lv drain,
       and with the drawn cascode gate resistors (S6) the plates are now
       12.1 um, the centre of a window that runs from 0.80 to 1.25 of their
       area in the high mode (doc/failures.md).
     - row kfactor; fault core_neutralization_own_drain

Review of the driven, neutralized cells
---------------------------------------

The changed plan (driven and neutralized hv cascodes, bias at 490 x IREF, a
6-finger bias diode) was read by one reviewer given only the specification and
the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The driven gates and the neutralization couple each cell's drains to
       its own gates, so modes that the odd and in-phase probes leave out can
       ring unseen: A's common mode against B's at the drains, A against B at
       the gates, and the gates' common modes against each other. The
       neutralization must also hold with its plates 15% off, on the
       extracted core.
     - serious
     - The sp bench probes the three modes up to 20 GHz (least margin
       4.55 ohm, common mode of the gates at ss_cold). The plates were sized
       on the extracted core (finding L10).
     - rows common_odd_drain, odd_mode_gate and common_odd_gate; row kfactor
   * - V2
     - With a 6-finger diode the code sits near 24 at ss_cold, and a 3 sigma
       diode-to-replica mismatch (about 10.8% of current) would run the SAR
       out of codes.
     - serious
     - The DAC base is 100 uA, so the code is 13 at tt, 18 at ss_hot, 21 at
       ss_cold and 9 at ff_cold. In a schematic scratch run with a 95 uA base
       the diode's threshold 8 mV off either way gave codes 18 to 27 at
       ss_cold and 6 to 13 at ff_cold.
     - row cal_code (1 to 30 in all 84 runs); row iq_cal
   * - V3
     - The calibration's error budget leaves little room for the
       comparator's offset, and a trip window of 0 to 2% was suggested.
     - minor
     - The trip row stays at 0 to 3%, because the trip sits 1.52 to 1.85%
       over target at every corner and 1.3 to 1.9% at the crossings, and the
       calibrated current itself is judged by iq_cal in all 84 runs.
     - rows trip_offset and iq_cal
   * - V4
     - The plan's power table did not add up (74.3 mW against 79.2 mW).
     - minor
     - Pq is taken from the cal bench's transient at tt: 78.3 mW with these
       cells, 91.4 mW after the driver's retune and the two-unit replica.
     - row pq
   * - V5
     - A 50-finger replica is no whole layout unit, and a capacitance-only
       extraction cannot see a drop between the replica's and the cells'
       sources (1 mV moves the current about 1.2%).
     - minor
     - The replica stays at one 35-finger unit and its target moves to
       490 x IREF / 8 through the sensor's ratio (later two units, see the
       last table). A one-off resistance extraction at tt put the cells' lv
       sources 0.26 to 0.67 mV below the replica's, so the cells ran 0.71% (A)
       and 1.06% (B) above eight times the replica, against 0.34% with
       capacitance only. The ground now returns from both ends of the row, and
       the same check gave 0.18 to 0.20 mV and 0.59%.
     - row core_match (capacitance only); the resistance check is a scratch
       run, recorded in doc/failures.md
   * - V6
     - The sensor's loop changes with the new trip current.
     - minor
     - The loop bench was run again at every corner.
     - row sensor_loop
   * - V7
     - Each cascode gate settles through 5.2 kohm and its 3 pF coupling plate,
       so the gates lag a change of the shared cascode-gate line.
     - minor
     - The time constant is about 16 ns, far inside the 100 ns that the cal
       bench waits after DONE. Reset must be released after both supplies
       have settled (README).
     - cal bench (iq_cal after DONE); long-transient spectrum of V9
   * - V8
     - The calibrated code can land a few LSB off the code the RF chain was
       tuned at.
     - minor
     - The pa bench was run at ss_hot and ff_cold with the code 2 LSB low and
       2 LSB high (schematic scratch runs): P1dB 16.48 to 17.62 dBm, peaks at
       most 1.564 V lv and 3.462 V hv.
     - doc/failures.md
   * - V9
     - The driven cascodes could oscillate under drive, where the small-signal
       probes do not look.
     - serious
     - A 100 ns transient at the P1dB step at ss_hot and ff_cold (schematic
       scratch runs) shows no line off the harmonics above -80 dBc. The
       neutralization was sized against the extracted capacitance (L10).
     - doc/failures.md

Review of the two-unit replica
------------------------------

The replica was made two units (1:4 of a cell) after two of the 84 calibration
runs on the extracted core missed 10% (doc/failures.md). The change was read by
one reviewer given only the specification and the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The cells' own length offsets still count: with each cell side one
       device, a cell carries 1.73% sigma of its own, so the replica pair
       alone leaves about 2.9% sigma in all.
     - serious
     - Each cell side is written as its four drawn units, in the schematic
       and in the extraction that the benches simulate, because each unit is
       a PCell of its own in the layout.
     - row iq_cal (84 runs on the extracted core)
   * - R2
     - The schematic figures at tt say nothing of the extracted core at the
       corners where the misses were, and new fixed-seed draws hide the old
       failing sample.
     - serious
     - The 84 runs are judged on the extracted core in every sign-off run. The
       length offset is also checked as a forced case: 2 nm more on the
       replica moves both cells 2.45% (core bench, scratch copy).
     - row iq_cal; doc/failures.md
   * - R3
     - The schematic and the layout might divide the devices differently, and
       the kit draws the offset per device.
     - serious
     - make netlist splits each side's lv fingers into its 35-finger units and
       the replica's into two, as the schematic has them. The hv cascodes stay
       one device a side (2 nm of theirs moves a cell 0.05%).
     - lvs of signoff/pa_core.toml; layout/pa_core_netlist.py
   * - R4
     - 204 input fingers against 208 for the same density would move the trip
       near target and make the quantization one-sided.
     - none
     - The trip bench gives 1.52 to 1.82% above 490 x IREF / 4 at the four
       corners with 204 fingers, because the cascode reference takes 2.5 x
       IREF from the replica's drain ahead of the mirror.
     - row trip_offset
   * - R5
     - A doubled mirror input lowers the follower's pole, and a margin above
       90 degrees may hide a weak loop or a failed measure.
     - minor
     - The loop bench prints the DC loop gain and the crossover frequency:
       about 5 dB and 6.9 MHz at tt, the same loop gain as before with half
       the crossover. The replica's drain stays within 0.3 V of VDD_PA (row
       replica_headroom).
     - rows sensor_loop and replica_headroom
   * - R6
     - The core row and the documents still assumed 1:8.
     - serious
     - The core bench compares each cell with four times the replica, and the
       README and the benches' texts say 1:4.
     - row core_match
   * - R7
     - A trip a fixed 1.5 to 1.8% over target is not half an LSB at every
       code (1.22% at code 21, 1.72% at code 9).
     - minor
     - No change: the skew is a fraction of a percent, and iq_cal judges the
       result at every corner.
     - row iq_cal
   * - R8
     - The row is 31 um longer, so the drain routes and the estimates around
       the core grow.
     - minor
     - The core is extracted as drawn, and K and every mode row are rerun on
       it. The 0.15 nH drain-route estimates are kept; 31 um of TopMetal2 adds
       about 0.03 nH.
     - rows kfactor and the mode rows

Review of the signed-off landing
--------------------------------

The signed-off landing was read again from its netlists, benches and layout
script for what its rows could not see, with runs outside CI for each case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - With the code held after calibration the cells moved +5.3% at 85 C,
       -2.8% at -40 C and -3.4% at VDD_PA = 1.7 V (tt code 13), and +7.1% at
       85 C with the code found at ss and -40 C. With a calibrated spread of
       up to 6.7% a part leaves the 10% window. The bias diode's lv drain sat
       at VG (0.52 V), the cells' near 0.83 V under a cascode gate that
       follows VDD_PA.
     - serious
     - The diode has an hv cascode of the cells' finger on their cascode
       gate, so its lv drain sits where theirs does. Its current is compared
       with the DAC's in the VDD_PA domain, and the loop drives VG (the
       cascoded bias below). The DAC is made of NMOS sinks at the IREF diode's
       density, with a cascode from a second diode stacked on the IREF diode,
       so VDD does not reach it. Two earlier circuits drifted by up to 6% and
       2.6% (doc/failures.md). In the sign-off run of commit 770f767 the
       nominal runs stay within 0.70% over every corner's box and the worst
       of the 84 runs is 6.77% (ss_hot sample 5), of which at most 2.2% is
       drift from the run's error at its corner.
     - row hold_iq; the hold and cal benches print the headroom of the sinks,
       their cascode, the VG driver and the diode's cascode
   * - S2
     - At P1dB at tt the cells average about 93 mA, about 6 mA a unit and
       0.33 mA an inner strip, on 0.16 um of Metal1 with Via1 over only part
       of each finger: 1.4 to 1.75 times the 1 mA/um limit of the kit's
       technology LEF, about twice 3 dB above P1dB.
     - serious
     - Every source and drain strip has a Via1 column along its whole finger
       and a 0.29 um Metal2 strap, the lv sources reach the ground plane
       through a cut stack on each strap, the return risers are 12 um wide,
       and the plane's Metal5 is cut into one island a unit, so that only the
       top metals carry current along the row. The layout script writes each
       path's width or cut count, and the pa bench judges them with the
       simulated drain currents of the step 3 dB above P1dB. Parallel wiring is
       judged with the whole current, and the lv drain track, which carries only
       the imbalance between units, with a tenth of a unit's. The sign-off run
       of commit 770f767 gives at most 0.64 (ss_cold, that track on Metal3).
     - row em_ratio at every corner
   * - S3
     - The core's matching row ran without mismatch.
     - serious
     - The nominal row keeps its 1% for the systematic error, and a second
       row judges the same figure over 20 samples at each corner against
       6%, the replica's share of the window once half an LSB and the
       sensor's 2% are taken out. The replica's two units against a cell's
       eight differ by about 2% sigma in length offset alone. The sign-off run
       of commit 770f767 gives 0.37% nominal and 5.47% over the samples
       (ff_cold sample 4), after the replica was split into four PCells
       (doc/failures.md).
     - rows core_match and core_match_mismatch
   * - S4
     - Nothing ran the IP into a mismatched load. Into 3:1 at eight phases at
       the P1dB drive the peaks at ff_cold were 1.49 V on a cell's lv device,
       1.51 V on the driver's and 3.43 V on an hv drain.
     - minor
     - The rugged bench finds the corner's P1dB input into 50 ohm and runs a
       30 ns transient into each phase. The sign-off run of commit 770f767
       gives 1.486 V (lv) and 3.349 V (hv) at ff_cold. The overdrive figures
       3 dB higher (1.61 V on a cell's lv device at ff_cold, 1.60 V on the
       driver's at tt and 3.55 V at ff_cold, make rugged-overdrive at commit
       770f767) go to the datasheet, and no row judges them.
     - rows rugged_lv and rugged_hv at ff_cold; make rugged-overdrive
   * - S5
     - The drain-route estimate of 0.1 ohm is about a fifth of the drawn
       route's resistance.
     - minor
     - The estimate is 0.86 ohm from the kit's typical sheet and cut
       resistances: 0.52 ohm for the drawn 5 um TopMetal2 bus with its four
       units feeding along it, 0.17 ohm for 150 um of 10 um TopMetal2 to the
       combiner, and 0.17 ohm for the four units' straps, cuts and risers in
       parallel. In scratch pa runs at tt, 1.0 ohm against 0.1 ohm cost
       0.41 dB of P1dB and 1.5 points of PAE, and at ff_cold 0.86 ohm
       against 0.1 ohm cost 0.44 dB of P1dB.
     - passives/droute.sp; rows p1db and pae
   * - S6
     - One device per cascode side gave each gate the model's 35 ohm; as drawn, K fell to -8.5.
     - serious
     - 25 ohm of drawn rppd per side, plates re-centred.
     - rows kfactor and kfactor_fingers
   * - S7
     - The vss return ran on TopMetal2 4.2 um below the ground plane over
       600 um, both lines wider than 5 um; the kit's rule TM2.bR asks 5 um.
       The sign-off's DRC passed it: the kit's deck does not report two wide
       lines that face each other.
     - minor
     - The return keeps 5.2 um. layout/tm2_space.py measures the rule
       without the deck's shielding after every ``make layout`` and stops on
       a marker; signoff/pending keeps the 'tool:' row kit_deck:TM2.bR.
     - make layout; tests/test_tm2_space.py

Review of the cascoded bias
---------------------------

The cascoded bias (the diode's cascode, the NMOS-sink DAC with its stacked
IREF diode, and the loop on VDD_PA) was given, with the specification alone,
to one reviewer before it was drawn. The reviewer worked from the kit's device
models and hand analysis. Figures in the fix column come from the schematic of
every block but the extracted core unless marked.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - At power-up the diode conducts only once the cascode gate line has
       risen, so the loop drives VG towards VDD_PA through the driver's hv
       cascode and puts up to 1.9 V on the lv gates of the diode, the replica
       and the cells. A power-up transient also showed the compare node at
       VDD_PA for about 100 ns, 1.79 V on the drain of the sinks' lv
       cascode.
     - serious
     - Two stacked lv diodes clamp VG near 1.2 V and pass only leakage,
       inside the loop, at the 0.4 to 0.65 V of operation. An hv guard with
       its gate on VDD_PA sits above the sinks' cascode. The loop bench runs
       a 1.5 us power-up from zero with 20 ns ramps of both supplies and
       IREF: at most 1.48 V on any lv device (ff_cold), VG settled within
       1 mV in 350 to 490 ns.
     - rows bias_startup_peak and bias_startup
   * - B2
     - The IREF diode was stated as 8 um. Drawn as one 8 um finger, a 2 um
       sink finger would give 3.7 to 4.3 uA instead of 5 uA, code 16 would
       give 155 to 181 uA instead of 210 uA, and the held DAC current would
       move 9 to 12% from -40 to 85 C.
     - none
     - The IREF diode is four 2 um fingers at L = 4 um, the finger of every
       mirror from it. The DC search gives code 16 at all four corners.
     - hold bench ``code``; row cal_code
   * - B3
     - The DAC's switches were not sized. At 1 um the MSB switch drops 0.28 V
       at ss and -40 C with VDD at 1.14 V and 0.2 V at 1.26 V, which moves the
       cells 1.1% between the VDD ends.
     - minor
     - The switches are 1, 2, 4, 8 and 16 um with their bits. The benches
       print the MSB sink's VDS.
     - hold bench ``dac_v``; row hold_iq
   * - B4
     - The plan left the diode's own branch out of the power budget; the
       three VDD_PA branches take about 1.1 mW.
     - minor
     - The quiescent power is taken from the cal bench's transient.
     - row pq
   * - B5
     - The IREF pin sits at 0.76 to 0.98 V, where it sat near 0.47 V, so a
       reference source on VDD keeps only about 0.16 V.
     - minor
     - The pin's voltage is stated in the README's and the datasheet's pin
       tables: 0.78 to 1.01 V over process and temperature.
     - hold bench ``iref_pin_low_v`` and ``iref_pin_high_v``
   * - B6
     - The kit draws an unscaled 2 nm length offset per device, so the
       replica-to-cell error that calibration cannot remove is about 3.3%
       sigma, and the worst held error of 7.3% (schematic) leaves little
       margin against 10%.
     - minor
     - Every cell side and the replica are instantiated per drawn unit, as
       the layout draws them. The held error is judged in all 84 runs.
     - rows hold_iq, iq_cal and core_match_mismatch
   * - B7
     - The loop's margin was read at the calibrated code only, while the
       diode's transconductance moves by about 25% between codes 0 and 31.
     - minor
     - The loop bench reads the bias loop at the calibrated code and at codes
       0 and 31 and judges the least.
     - row bias_loop

Review of the power modes and the IM3 attempts
----------------------------------------------

The plan for the power modes (MODE[1:0], one mode-scaled copy of IREF for
every calibration current, the driver's bias halved in the low modes) and for
the three attempts on IM3 was given, with the specification alone, to one
independent reading before it was built. Its findings and what became of them
follow. Figures are from schematic runs of the changed DAC and sensor with the
extracted core (``signoff sim`` of the trip, hold, cal, sp and loop benches with
``--at mode=...``) unless a row is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - In the high mode the replica carries 1.15 times its current, and the
       sensor mirror's 204 input fingers would hold its drain 0.30 to 0.34 V
       below VDD_PA at the worst corners against the 0.3 V limit (0.295 V in
       the nominal mode at the fs_hot_low crossing).
     - serious
     - The mirror is 255:10 fingers at the same ratio. The replica's drain
       is then at most 0.230 V below VDD_PA in the high mode (ss_hot) and
       0.204 V in the nominal mode.
     - rows replica_headroom and replica_headroom_modes
   * - M2
     - If the mode flops loaded MODE only while RST_N is low, an asserted
       reset would win at every edge; if the mode changed at the release, the
       copy and the VG loop would have to settle while the MSB trial starts.
     - serious
     - The flops are reset to nominal and load MODE at the two edges after
       the release, while the synchroniser still holds the search. The MSB
       trial is strobed about nine cycles (350 ns) after the mode settles,
       against a copy time constant of tens of ns. The calibration by the
       logic in every mode at tt agrees with the DC search's code (code 16,
       15 and 16 against 16, 15 and 16).
     - row iq_cal_modes_logic; logic bench checks the enables from the
       third edge after the release
   * - M3
     - MODE is asynchronous to CLK; a change at the release edge can be
       captured half old and half new.
     - minor
     - None in the circuit: MODE is a static strap, and the README says that
       it must be set before RST_N is released. The reset test runs with MODE
       unknown and at each value.
     - logic bench and reset test
   * - M4
     - The DC search shows no dynamics, and the bias loop's margin moves
       with the diode's transconductance in each mode.
     - serious
     - The logic's calibration runs in each mode at tt, and the bias loop is
       judged in the high mode at ss_hot, its least margin of the other
       modes (61.3 degrees; the low and mid modes 64 to 76 degrees in make
       modes).
     - rows iq_cal_modes_logic and bias_loop_high; make modes
   * - M5
     - The copy's sinks had no cascode and its PMOS pair no matched drain
       voltages, 0.9 to 1.8% of copy error a stage, which moves the trip
       towards 3%.
     - serious
     - The sinks sit under a cascode at the IREF stack's density and the
       PMOS pair under cascodes whose gates are on the copy's diode, which
       hold both at one VSD in every mode. A plain pair gave +3.8% in the low
       mode (scratch runs); the trip offset is now 0.85 to 2.65% over the
       four modes and corners.
     - rows trip_offset and trip_offset_modes
   * - M6
     - Setting the driver's compression against the cells' expansion costs
       P1dB at ff_cold (0.99 dB of margin) and gain at back-off.
     - serious
     - The attempt is bounded by every locked row, and each attempt prints
       P1dB, PAE and gain beside IM3 at every corner (doc/failures.md).
     - pa bench at the four corners for each attempt
   * - M7
     - Moving quiescent budget from the driver to the cells shares the pq
       margin with the high mode (97.6 mW at tt).
     - serious
     - Each attempt is judged with pq at tt in every mode.
     - rows pq and pq_modes
   * - M8
     - A change of the gate bias's time constant gives the two-tone
       envelope memory that the model, built from settled steps, cannot see.
     - minor
     - The two-tone bench checks the model against the transistors at tt and
       ss_hot.
     - row model_im3_err
   * - M9
     - Two tones at 1.727 and 1.737 GHz do not fill a 200 ns window with
       whole cycles, so a plain DFT might leak the tones into the IM3 bins.
     - none
     - The bench fits the mean and the whole family of lines (the tones
       and their products up to the seventh order, 10 MHz apart) together by
       least squares over exactly two beat periods, so no listed line leaks
       into another, nor its image at the negative frequency. The measure
       tests fit a known two-tone record with products 30 dB down.
     - twotone bench; measure tests
   * - M10
     - The CI budget was not totalled for the new benches.
     - minor
     - Each added bench was timed, and the per-mode calibration over every
       sample runs outside CI in make modes. The CI's time is in the README.
     - CI time in the README
   * - M11
     - In the low and mid modes the halved driver and the cells' lower
       transconductance lower the gain by several dB, which no row judges.
     - minor
     - The datasheet tabulates P1dB, PAE and the supply currents per mode and
       corner from make modes; no limit applies outside the nominal mode.
     - make modes (doc/datasheet_modes.csv)
