Design review
=============

The plan was reviewed before design work, from the specification and the plan
alone, and again by a second reading of the plan. The change of the cells to
driven, neutralized cascodes at 490 x IREF was reviewed in the same way
(findings 12 and 13). Each finding below is a concrete failing case. The last column names the bench figure, row or test of
this project that shows the fix, and every figure comes from the schematic
(nothing is drawn yet). The runs are those of the sign-off run recorded in the
README.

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
     - Driver at 28 mA with split gate terminations. Still open: at P1dB the
       driver swings 0.63 V a side at tt against the 0.34 V target, and its lv
       peak is 1.78 V (1.92 V at ff_cold) against 1.6 V. Listed in
       signoff/pending.
     - pa bench: ``p1db_dbm`` at every corner, ``driver_swing_v`` and
       ``vpk_lv_driver_v``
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
     - cal bench: ``rep_lv_drain_v`` and ``cell_lv_drain_v`` (5 to 6 mV
       apart at every corner); trip bench: row replica_headroom
   * - 5
     - The ideal-transformer ratio of 1.6 presents about 180 ohm to each cell
       and gives 13 dBm at tt.
     - fatal
     - Tuned windings: L1 2.95 nH, L2 3.0 nH, K 0.75, a series MIM in the
       secondary loop and a parallel MIM across each cell's drains.
     - tests/test_passives.py: combiner efficiency 74.7% (bound 76.7%), cell
       loads 63.6 and 67.0 ohm; pa bench ``p1db_dbm``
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
     - The cal deck stops 100 ns after DONE and runs in about 9 s, pa in
       106 s and top in 30 s a corner, each at tt on one thread. No fault
       reruns iq_cal.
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
     - The sensor adds the offset. Its output mirror divides the replica
       current by 18 rather than 17.5 before the 5 x IREF reference, which
       with the mirrors' own errors puts the trip 1.1% above target at tt
       (half an LSB is 1.5% there). The logic adds none, and iq_err_pct is
       still taken against 700 x IREF.
     - trip bench: row trip_offset (1.1% at tt); row iq_cal
   * - 11
     - The shared cascode gate is a virtual ground in the differential and
       odd modes, so only the mode with all four sides in phase sees its
       bypass. K, the odd-mode margin and the idle output cannot show an
       oscillation there.
     - serious
     - The sp bench probes all four drains and all four gates in phase,
       through the cascode gate, the gate feeds, R_iso and VG, and the
       driver's own in-phase modes, up to 20 GHz. The top bench also prints
       the idle swing of the cell and driver drains during calibration.
     - rows inphase_drain, inphase_gate, driver_inphase_gate and
       driver_inphase_drain; top bench ``idle_drain_pp_mv``
   * - 12
     - With the 6-finger bias diode and the first DAC base (85 uA) the code
       is 16 at tt and 24 at ss_cold. A diode-to-replica mismatch of 3 sigma
       (about 10.8% of current at ss_cold) needs about 4 more codes there,
       so the SAR would run out of codes.
     - serious
     - The DAC base is 95 uA, so the code is 14 at tt, 22 at ss_cold and 10
       at ff_cold. A diode threshold 8 mV off either way gives 18 to 27 at
       ss_cold and 6 to 13 at ff_cold.
     - row cal_code (1 to 30 over 84 runs); row iq_cal
   * - 13
     - The driven cascode gates and the neutralization caps couple each
       cell's drains to its own gates, so modes that the odd and in-phase
       probes leave out (A's common mode against B's at the drains, A
       against B at the gates, and the gates' common modes against each
       other) can ring unseen.
     - serious
     - The sp bench probes those three modes up to 20 GHz.
     - rows common_odd_drain, odd_mode_gate and common_odd_gate
