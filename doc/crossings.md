# Crossings

The shortest bench of each block was run once at each crossing of the specification's
ranges that the locked corners leave out. Each run is nominal (no mismatch sample) and
simulates the netlists that signoff/duitap.toml names, so the power core is extracted
where it has a layout.

Run by `make crossings` on 2026-12-21 07:54 UTC, commit b3a26b9.
`signoff sim` exited with status 0; a figure outside its row's limit is marked MISS,
and a run that printed nothing is marked FAILED.

| Crossing | Process | Temp (C) | VDD (V) | VDD_PA (V) | R and C |
|---|---|---|---|---|---|
| sf_cold_low | sf | -40 | 1.14 | 1.7 | typical |
| sf_cold_high | sf | -40 | 1.26 | 1.9 | typical |
| sf_hot_low | sf | 85 | 1.14 | 1.7 | typical |
| sf_hot_high | sf | 85 | 1.26 | 1.9 | typical |
| fs_cold_low | fs | -40 | 1.14 | 1.7 | typical |
| fs_cold_high | fs | -40 | 1.26 | 1.9 | typical |
| fs_hot_low | fs | 85 | 1.14 | 1.7 | typical |
| fs_hot_high | fs | 85 | 1.26 | 1.9 | typical |
| ff_hot_low | ff | 85 | 1.14 | 1.7 | bcs |
| ss_cold_high | ss | -40 | 1.26 | 1.9 | wcs |
| ss_hot_bcs | ss | 85 | 1.14 | 1.7 | bcs |
| ff_cold_wcs | ff | -40 | 1.26 | 1.9 | wcs |

## cal

| Crossing | iq_err_pct | code | cycles | rep_lv_drain_v | cell_lv_drain_v | sense_peak_v |
|---|---|---|---|---|---|---|
| sf_cold_low | 0.08465 | 18 | 42.91 | 0.7087 | 0.7123 | 1.023 |
| sf_cold_high | 0.8193 | 13 | 42.91 | 0.8827 | 0.8861 | 1.123 |
| sf_hot_low | 0.2631 | 15 | 42.91 | 0.721 | 0.7253 | 0.9809 |
| sf_hot_high | 1.491 | 11 | 42.91 | 0.8912 | 0.8953 | 1.075 |
| fs_cold_low | 2.149 | 16 | 42.91 | 0.7681 | 0.7745 | 1.036 |
| fs_cold_high | 0.9569 | 11 | 42.91 | 0.9436 | 0.9496 | 1.134 |
| fs_hot_low | 0.7257 | 12 | 42.91 | 0.7809 | 0.7875 | 0.9848 |
| fs_hot_high | 1.632 | 8 | 42.91 | 0.9532 | 0.9592 | 1.071 |
| ff_hot_low | 1.432 | 10 | 42.91 | 0.8133 | 0.8187 | 0.9666 |
| ss_cold_high | 1.063 | 16 | 42.91 | 0.848 | 0.8522 | 1.14 |
| ss_hot_bcs | 0.5492 | 18 | 42.91 | 0.6877 | 0.6929 | 0.9967 |
| ff_cold_wcs | 1.225 | 9 | 42.91 | 0.9774 | 0.982 | 1.114 |

## trip

| Crossing | trip_offset_pct | rep_headroom_v |
|---|---|---|
| sf_cold_low | 1.611 | 0.1802 |
| sf_cold_high | 1.422 | 0.1617 |
| sf_hot_low | 1.557 | 0.2073 |
| sf_hot_high | 1.317 | 0.1876 |
| fs_cold_low | 1.661 | 0.2938 |
| fs_cold_high | 1.592 | 0.2617 |
| fs_hot_low | 1.669 | 0.2962 |
| fs_hot_high | 1.537 | 0.2664 |
| ff_hot_low | 1.555 | 0.2413 |
| ss_cold_high | 1.546 | 0.2039 |
| ss_hot_bcs | 1.823 | 0.254 |
| ff_cold_wcs | 1.521 | 0.2042 |

## loop

| Crossing | pm_deg | ugf_mhz |
|---|---|---|
| sf_cold_low | 142.5 | 3.62 |
| sf_cold_high | 180 | none |
| sf_hot_low | 180 | none |
| sf_hot_high | 180 | none |
| fs_cold_low | 69.68 | 56.56 |
| fs_cold_high | 82.24 | 35.69 |
| fs_hot_low | 97.24 | 14.82 |
| fs_hot_high | 110.8 | 8.922 |
| ff_hot_low | 124.9 | 5.352 |
| ss_cold_high | 117.3 | 8.438 |
| ss_hot_bcs | 123.5 | 5.208 |
| ff_cold_wcs | 110.8 | 10.44 |

## pa

| Crossing | p1db_dbm | pae_p1db_pct | gain_bo10_db | vpk_lv_cell_v | vpk_lv_driver_v | vpk_hv_v |
|---|---|---|---|---|---|---|
| sf_cold_low | 17.09 | 26.63 | 21.71 | 1.128 | 1.371 | 3.085 |
| sf_cold_high | 18.09 | 27.31 | 22.19 | 1.306 | 1.517 | 3.501 |
| sf_hot_low | 16.55 | 23.64 | 17.79 | 1.125 | 1.391 | 2.944 |
| sf_hot_high | 17.76 | 25.02 | 18.41 | 1.272 | 1.544 | 3.36 |
| fs_cold_low | 16.89 | 25.71 | 21.89 | 1.131 | 1.363 | 3.096 |
| fs_cold_high | 17.58 | 25.33 | 22.42 | 1.311 | 1.478 | 3.457 |
| fs_hot_low | 16.59 | 23.56 | 18.19 | 1.112 | 1.392 | 2.974 |
| fs_hot_high | 17.66 | 24.49 | 18.74 | 1.347 | 1.54 | 3.383 |
| ff_hot_low | 16.1 | 22.59 | 18.13 | 1.154 | 1.374 | 3.002 |
| ss_cold_high | 18.5 | 28.06 | 22.4 | 1.27 | 1.532 | 3.473 |
| ss_hot_bcs | 15.94 | 22.77 | 17.12 | 1.084 | 1.361 | 2.924 |
| ff_cold_wcs | 17.51 | 24.11 | 22.8 | 1.344 | 1.475 | 3.445 |

## Misses

None in this run.
