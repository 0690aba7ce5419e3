# Crossings

The shortest bench of each block was run once at each crossing of the specification's
ranges that the locked corners leave out. Each run is nominal (no mismatch sample) and
simulates the netlists that signoff/duitap.toml names, so the power core is extracted
where it has a layout.

Run by `make crossings` on 2026-12-21 01:59 UTC, commit b130e08 with uncommitted changes.
`signoff sim` exited with status 1; a figure outside its row's limit is marked MISS,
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
| sf_cold_low | 0.07917 | 18 | 42.91 | 0.7087 | 0.7123 | 1.022 |
| sf_cold_high | 0.819 | 13 | 42.91 | 0.8827 | 0.8861 | 1.121 |
| sf_hot_low | 0.263 | 15 | 42.91 | 0.721 | 0.7253 | 0.9795 |
| sf_hot_high | 1.491 | 11 | 42.91 | 0.8912 | 0.8953 | 1.073 |
| fs_cold_low | 2.156 | 16 | 42.91 | 0.768 | 0.7745 | 1.035 |
| fs_cold_high | 0.9571 | 11 | 42.91 | 0.9436 | 0.9496 | 1.133 |
| fs_hot_low | 0.7331 | 12 | 42.91 | 0.7809 | 0.7874 | 0.9832 |
| fs_hot_high | 1.64 | 8 | 42.91 | 0.9532 | 0.9592 | 1.07 |
| ff_hot_low | 1.439 | 10 | 42.91 | 0.8133 | 0.8187 | 0.9653 |
| ss_cold_high | 1.071 | 16 | 42.91 | 0.848 | 0.8522 | 1.139 |
| ss_hot_bcs | 0.5537 | 18 | 42.91 | 0.6877 | 0.6929 | 0.9951 |
| ff_cold_wcs | 1.226 | 9 | 42.91 | 0.9774 | 0.982 | 1.113 |

## trip

| Crossing | trip_offset_pct | rep_headroom_v |
|---|---|---|
| sf_cold_low | 1.617 | 0.1802 |
| sf_cold_high | 1.421 | 0.1617 |
| sf_hot_low | 1.561 | 0.2073 |
| sf_hot_high | 1.313 | 0.1876 |
| fs_cold_low | 1.688 | 0.2938 |
| fs_cold_high | 1.595 | 0.2617 |
| fs_hot_low | 1.683 | 0.2962 |
| fs_hot_high | 1.537 | 0.2664 |
| ff_hot_low | 1.556 | 0.2413 |
| ss_cold_high | 1.55 | 0.2039 |
| ss_hot_bcs | 1.849 | 0.254 |
| ff_cold_wcs | 1.519 | 0.2042 |

## loop

| Crossing | pm_deg | ugf_mhz |
|---|---|---|
| sf_cold_low | 141.3 | 6.72 |
| sf_cold_high | 180 | none |
| sf_hot_low | 180 | none |
| sf_hot_high | 180 | none |
| fs_cold_low | 56.31 | 96.3 |
| fs_cold_high | 72.82 | 64.18 |
| fs_hot_low | 91.87 | 27.18 |
| fs_hot_high | 107.6 | 16.5 |
| ff_hot_low | 122.9 | 9.907 |
| ss_cold_high | 114.8 | 15.62 |
| ss_hot_bcs | 121.6 | 9.618 |
| ff_cold_wcs | 107.7 | 19.32 |

## pa

| Crossing | p1db_dbm | pae_p1db_pct | gain_bo10_db | vpk_lv_cell_v | vpk_lv_driver_v | vpk_hv_v |
|---|---|---|---|---|---|---|
| sf_cold_low | 17.32 | 29.16 | 22.82 | 1.134 | 1.448 | 3.085 |
| sf_cold_high | 18.23 | 29.58 | 23.29 | 1.315 | 1.599 | 3.497 |
| sf_hot_low | 16.84 | 26.29 | 19.09 | 1.216 | 1.519 | 2.994 |
| sf_hot_high | 18.01 | 27.65 | 19.71 | 1.287 | 1.645 MISS | 3.37 |
| fs_cold_low | 16.96 | 27.65 | 22.99 | 1.133 | 1.43 | 3.089 |
| fs_cold_high | 17.65 | 27.23 | 23.43 | 1.315 | 1.542 | 3.444 |
| fs_hot_low | 16.87 | 26.17 | 19.35 | 1.149 | 1.514 | 3.019 |
| fs_hot_high | 17.89 | 26.98 | 19.92 | 1.356 | 1.633 MISS | 3.386 |
| ff_hot_low | 16.35 | 25.16 | 19.25 | 1.165 | 1.452 | 3.006 |
| ss_cold_high | 18.72 | 30.54 | 23.54 | 1.28 | 1.62 MISS | 3.47 |
| ss_hot_bcs | 16.27 | 25.58 | 18.51 | 1.115 | 1.448 | 2.947 |
| ff_cold_wcs | 17.64 | 26.11 | 23.73 | 1.337 | 1.538 | 3.431 |

## Misses

- pa.vpk_lv_driver_v = 1.645 at sf_hot_high (driver_peak: at most 1.6)
- pa.vpk_lv_driver_v = 1.633 at fs_hot_high (driver_peak: at most 1.6)
- pa.vpk_lv_driver_v = 1.62 at ss_cold_high (driver_peak: at most 1.6)
