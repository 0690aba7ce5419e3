# Crossings

The shortest bench of each block was run once at each crossing of the specification's
ranges that the locked corners leave out. Each run is nominal (no mismatch sample) and
simulates the netlists that signoff/duitap.toml names, so the power core is extracted
where it has a layout.

Run by `make crossings` on 2026-12-22 16:45 UTC, commit 214a549 with uncommitted changes.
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
| sf_cold_low | 0.9479 | 16 | 42.91 | 0.7102 | 0.7129 | 1.022 |
| sf_cold_high | 0.4588 | 16 | 42.91 | 0.8831 | 0.8856 | 1.136 |
| sf_hot_low | 0.469 | 16 | 42.91 | 0.7221 | 0.7253 | 0.9922 |
| sf_hot_high | 0.06807 | 16 | 42.91 | 0.8936 | 0.8966 | 1.107 |
| fs_cold_low | 0.4055 | 16 | 42.91 | 0.7713 | 0.7764 | 1.051 |
| fs_cold_high | 0.09295 | 16 | 42.91 | 0.9455 | 0.9502 | 1.162 |
| fs_hot_low | 0.01965 | 16 | 42.91 | 0.783 | 0.7882 | 1.01 |
| fs_hot_high | 0.1988 | 16 | 42.91 | 0.9559 | 0.9606 | 1.123 |
| ff_hot_low | 0.1753 | 16 | 42.91 | 0.8158 | 0.8199 | 1.004 |
| ss_cold_high | 0.65 | 16 | 42.91 | 0.8503 | 0.8535 | 1.144 |
| ss_hot_bcs | 0.5415 | 16 | 42.91 | 0.6899 | 0.694 | 0.9959 |
| ff_cold_wcs | 0.1807 | 16 | 42.91 | 0.9791 | 0.9826 | 1.151 |

## trip

| Crossing | trip_offset_pct | rep_headroom_v |
|---|---|---|
| sf_cold_low | 0.9333 | 0.1451 |
| sf_cold_high | 0.9904 | 0.1303 |
| sf_hot_low | 1.199 | 0.1665 |
| sf_hot_high | 1.204 | 0.1509 |
| fs_cold_low | 0.9384 | 0.2457 |
| fs_cold_high | 1.118 | 0.2158 |
| fs_hot_low | 1.276 | 0.2402 |
| fs_hot_high | 1.347 | 0.2155 |
| ff_hot_low | 1.521 | 0.1953 |
| ss_cold_high | 0.8999 | 0.1645 |
| ss_hot_bcs | 1.266 | 0.2038 |
| ff_cold_wcs | 1.36 | 0.1661 |

## loop

| Crossing | pm_deg | ugf_mhz | bias_pm_deg | startup_lv_peak_v | startup_vg_err_mv |
|---|---|---|---|---|---|
| sf_cold_low | 180 | none | 69.93 | 1.216 | 0.0002 |
| sf_cold_high | 180 | none | 70.3 | 1.42 | 0.0004 |
| sf_hot_low | 180 | none | 57.37 | 1.244 | 0.0002 |
| sf_hot_high | 180 | none | 57.56 | 1.45 | 0.0003 |
| fs_cold_low | 79.34 | 34.16 | 70.03 | 1.242 | 0.0001 |
| fs_cold_high | 93.35 | 18.03 | 70.25 | 1.444 | 0.0001 |
| fs_hot_low | 112.5 | 6.79 | 57 | 1.294 | 0.0002 |
| fs_hot_high | 133.1 | 3.591 | 57.06 | 1.498 | 0.0005 |
| ff_hot_low | 161.8 | 1.114 | 52.13 | 1.312 | 0.0004 |
| ss_cold_high | 144.3 | 2.917 | 76.48 | 1.394 | 0.0003 |
| ss_hot_bcs | 159.8 | 1.15 | 49.68 | 1.238 | 0.0002 |
| ff_cold_wcs | 131.1 | 4.442 | 76.93 | 1.476 | 0.0002 |

## pa

| Crossing | p1db_dbm | pae_p1db_pct | gain_bo10_db | vpk_lv_cell_v | vpk_lv_driver_v | vpk_hv_v | em_ratio | model_err_db |
|---|---|---|---|---|---|---|---|---|
| sf_cold_low | 16.85 | 25.49 | 20.67 | 1.118 | 1.361 | 3.097 | 0.6159 | 0.0485 |
| sf_cold_high | 17.85 | 26.07 | 21.08 | 1.209 | 1.48 | 3.479 | 0.6776 | 0.0256 |
| sf_hot_low | 16.43 | 22.87 | 16.98 | 1.128 | 1.387 | 2.961 | 0.5856 | 0.0456 |
| sf_hot_high | 17.73 | 24.45 | 17.42 | 1.223 | 1.538 | 3.379 | 0.6629 | 0.0455 |
| fs_cold_low | 16.66 | 24.57 | 20.85 | 1.061 | 1.332 | 3.072 | 0.5852 | 0.0331 |
| fs_cold_high | 17.45 | 24.47 | 21.24 | 1.27 | 1.469 | 3.478 | 0.6788 | 0.0216 |
| fs_hot_low | 16.54 | 22.95 | 17.33 | 1.083 | 1.389 | 2.993 | 0.6089 | 0.0354 |
| fs_hot_high | 17.7 | 24.07 | 17.77 | 1.343 | 1.537 | 3.406 | 0.6873 | 0.0231 |
| ff_hot_low | 16.22 | 22.63 | 17.43 | 1.091 | 1.354 | 2.994 | 0.5446 | 0.0326 |
| ss_cold_high | 18.18 | 26.49 | 21.01 | 1.215 | 1.514 | 3.468 | 0.7387 | 0.0351 |
| ss_hot_bcs | 15.99 | 22.62 | 16.49 | 1.098 | 1.365 | 2.962 | 0.5248 | 0.0628 |
| ff_cold_wcs | 17.36 | 23.17 | 21.46 | 1.313 | 1.467 | 3.453 | 0.7179 | 0.0229 |

## Misses

None in this run.
