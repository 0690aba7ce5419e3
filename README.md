# duitap

duitap is a differential class-AB CMOS power amplifier IP for the transmitter of a
1.732 GHz cellular IoT radio on IHP SG13G2. A lumped balun splits the 50 ohm input
into an inductively loaded sg13_lv driver. A lumped interstage transformer feeds two
cascode power cells (sg13_lv common source under sg13_hv cascode), and a lumped
series-combining transformer adds their outputs into the 50 ohm load. At reset, with
the RF off, a 5-bit SAR sets one gate-bias code for both cells so that a 1:8 cascode
replica of a cell draws its share of 700 x IREF. Because the replica is a slice of the
cell stack, the calibrated code tracks process, supply, temperature and the cascode's
drain-voltage effects.

```
           balun        driver        interstage         pa_core                 combiner
RFIN --> 1:n --+--> [ drv CS pair ] --> 1:m:m --+--> [ cell A: lv CS + hv cascode ] --> P_A --+ S_A + S_B
               |     VDD 1.2 V          tap VDD  +--> [ cell B: lv CS + hv cascode ] --> P_B --+ in series --> RFOUT
               vg_drv                    vg_a, vg_b <-- R_iso <-- VG <-- bias diode <-- I_DAC <-- dac <-- CODE[4:0]
                                             replica (1:8) --> sensor --> comp --> CMP --> cal logic (SAR)
                                                                               <-- STROBE <--+    CLK, RST_N, DONE
```

## Results at tt

Every figure below comes from the schematic (nothing is drawn yet) at tt (1.8 V and
1.2 V, 27 C), from `signoff run signoff/duitap.toml` as `make test` and CI run it on
this commit. The limits are the specification's; rows marked open are listed with
their reasons in signoff/pending.

| Figure | tt | Worst corner | Limit | Bench |
|---|---|---|---|---|
| Output P1dB | 17.5 dBm | 13.2 dBm (ss_hot), open | at least 15 dBm | pa |
| PAE at P1dB | 23.9% | 13.5% (ss_hot), open | at least 15% | pa |
| Transducer gain, 10 dB back-off | 21.1 dB | 19.1 dB (ss_hot) | at least 15 dB | pa |
| Cell current error after calibration, 84 runs | 0.5% | 6.9% (ss_cold, sample 10) | within 10% | cal |
| Calibration time | 42.9 cycles | 42.9 cycles | at most 64 | cal |
| Calibrated code | 16 | 10 to 28 over 84 runs | away from 0 and 31 | cal |
| Least Rollett K, 0.1 to 6 GHz | 59 | 42 (ff_cold) | above 1 | sp |
| Quiescent power | 93.1 mW | | at most 100 mW at tt | cal |
| Gain at -15 dBm, whole circuit with its logic | 21.1 dB | 19.3 dB (ss_hot) | at least 15 dB | top |
| S11 at 1.732 GHz (stretch) | -16.2 dB | -14.5 dB (ss_hot) | below -10 dB | sp |
| IM3 at 10 dB back-off (stretch) | not built | | below -30 dBc | model |
| Model against transistors on P1dB | not built | | within 0.5 dB | model |

The project's own rows guard the fixes of its design review.

| Figure | tt | Worst corner | Limit | Bench |
|---|---|---|---|---|
| Odd mode (A against B), least resistance at a resonance | 47 ohm | 43 ohm (ss_hot) | above 0 | sp |
| All four drains in phase | 14.4 ohm | 13.7 ohm (ff_cold) | above 0 | sp |
| All four gates in phase | 0.74 ohm | 0.35 ohm (ss_cold) | above 0 | sp |
| Driver gates in phase | 2.4 ohm | 2.3 ohm (ff_cold) | above 0 | sp |
| Driver drains in phase | 1.0 ohm | 1.0 ohm | above 0 | sp |
| Compare trip over target | +1.1% | +3.4% (ss_cold), open | 0 to 3% | trip |
| VDD_PA less the replica's hv drain at the trip | 0.25 V | 0.27 V | at most 0.3 V | trip |

The cal bench also prints the lv drain voltages of the replica and of a cell (0.797 V
and 0.802 V at tt, 5 to 6 mV apart at every corner) and the peak of the compare node
(1.08 V at tt, 1.14 V at ff_cold, below VDD).

## Setting up

You need the tools below on PATH, with the IHP SG13G2 kit under `$PDK_ROOT`:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
  pending list.
- ngspice 45 with XSPICE and its `ivlng` d_cosim library, and Icarus Verilog.
- Python 3 with venv. The Makefile installs numpy, scipy, scikit-rf, matplotlib and
  pytest into `.venv`.

Then run:

```
make top     # the whole circuit at tt: calibration by the logic, then RF; prints its figures
make test    # everything that CI runs: the pytest suite and signoff run on every configuration
```

`make cal`, `make pa` and `make sp` run one bench at tt. The sign-off run of this commit
took about 4 minutes on 8 cores and 23 CPU-minutes in all.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RFIN | in | RF, 50 ohm | single-ended input at 1.732 GHz |
| RFOUT | out | RF, 50 ohm | single-ended output of the series combiner |
| VDD_PA | supply | 1.7 to 1.9 V | combiner taps, cascode gates, replica and sensor |
| VDD | supply | 1.14 to 1.26 V | driver, DAC, comparator, logic |
| VSS | ground | 0 V | common ground |
| IREF | in | 20 uA | reference current, sunk by an on-chip lv diode |
| CLK | in | 1.2 V CMOS | 26 MHz reference clock |
| RST_N | in | 1.2 V CMOS | active-low reset; calibration starts at its release |
| DONE | out | 1.2 V CMOS | high once the code is set |
| CODE[4:0] | out | 1.2 V CMOS | calibrated code, for test |

## Blocks

| Block | File | Content |
|---|---|---|
| drv | spice/drv.sp | lv CS pair at 14 mA a side, 100 ohm gate termination split to the bias, gate bias from 6 x IREF |
| pa_core | spice/pa_core.sp | cells A and B (140 fingers a side), 1:8 replica, 1/35 bias diode, R_iso, gate terminations, bypasses |
| dac | spice/dac.sp | IREF diode, 85 uA base and 5 uA LSB in PMOS fingers, code switches |
| sensor | spice/sensor.sp | level-shifted hv PMOS mirror (1:18) of the replica, fold into VDD, 5 x IREF reference |
| comp | spice/comp.sp | PMOS-input StrongARM with input isolation, SR latch |
| cal logic | rtl/duitap_cal.sv | SAR, DONE at cycle 43; spice/cal_logic.sp runs it under d_cosim |
| top | spice/duitap.sp | duitap_analog (blocks and passives) and duitap (with the logic) |
| passives | passives/*.sp | pi-network balun, interstage and combiner, drain-route estimate |

The code is found bit by bit from the MSB. Each trial bit waits 7 clock cycles and the
comparator is strobed in the eighth. The sensor divides the replica current by 18
against 5 x IREF, so the compare trips half an LSB above the target and the final
current lies within half an LSB of 700 x IREF (each cell is 14 mA at 20 uA). The
replica stays on after DONE, because it shares the cells' cascode gate.

## Benches

| Bench | Form | Prints |
|---|---|---|
| cal | deck: whole circuit with the SAR under d_cosim, RF off, stopped 100 ns after DONE | iq_err_pct, cycles, pq_mw, code, lv drain voltages, compare-node peak |
| top | deck: reset, calibration, then RF at -15 dBm available | gain_db, idle output power and drain swing during calibration |
| pa | command: DC trim search as the SAR decides, then one transient with stepped drive | p1db_dbm, pae_p1db_pct, gain_bo10_db, peak device voltages, driver swing |
| sp | command: trim search, S-parameters from 0.1 to 6 GHz, mode probes to 20 GHz | k_min, mu_min, s11_db, odd and in-phase margins |
| trip | deck: DC sweep of the replica current into the sensor | trip_offset_pct, rep_headroom_v |

duitap/measure.py turns the records into figures (fundamental over whole cycles, P1dB
against the sweep's own small-signal gain, PAE with the available source power,
Rollett K and mu with scikit-rf, mode margins). Its tests are in tests/.

## Documents

- doc/design_review.rst: the findings of the plan's review, their fixes and the runs
  that cover them.
- doc/failures.md: the design failures met so far, their causes and fixes.
- signoff/pending: every row not met and every part not yet built, with its reason.

References are cited by title and section: the MEng thesis on a one-watt CMOS RF power
amplifier for 4G LTE with a series-combining transformer (sections 2.3.3 and 4.2), and
H. Hwang et al., "On Chip Transformer Design for CMOS Power Amplifiers".
