# Crossings

The shortest bench of each block was run once at each crossing of the specification's
ranges that the locked corners leave out. Each run is nominal (no mismatch sample) and
simulates the netlists that signoff/duitap.toml names, so the power core is extracted
where it has a layout.

Run by `make crossings` on 2026-12-21 16:17 UTC, commit 475e234.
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
| sf_cold_low | 0.6349 | 16 | 42.91 | 0.7091 | 0.7126 | 1.015 |
| sf_cold_high | 0.4113 | 16 | 42.91 | 0.8823 | 0.8855 | 1.129 |
| sf_hot_low | 0.4359 | 16 | 42.91 | 0.721 | 0.7252 | 0.9839 |
| sf_hot_high | 0.3023 | 16 | 42.91 | 0.8929 | 0.8968 | 1.097 |
| fs_cold_low | 0.2321 | 16 | 42.91 | 0.7699 | 0.7763 | 1.037 |
| fs_cold_high | 0.1002 | 16 | 42.91 | 0.9444 | 0.9502 | 1.153 |
| fs_hot_low | 0.06573 | 16 | 42.91 | 0.7817 | 0.7882 | 1.003 |
| fs_hot_high | 0.004607 | 16 | 42.91 | 0.9548 | 0.9608 | 1.115 |
| ff_hot_low | 0.1185 | 16 | 42.91 | 0.8149 | 0.8202 | 0.9949 |
| ss_cold_high | 0.4472 | 16 | 42.91 | 0.8492 | 0.8533 | 1.139 |
| ss_hot_bcs | 0.4859 | 16 | 42.91 | 0.6887 | 0.6939 | 0.9906 |
| ff_cold_wcs | 0.05188 | 16 | 42.91 | 0.9783 | 0.9827 | 1.143 |

## trip

| Crossing | trip_offset_pct | rep_headroom_v |
|---|---|---|
| sf_cold_low | 1.11 | 0.1795 |
| sf_cold_high | 0.9212 | 0.1611 |
| sf_hot_low | 1.098 | 0.2065 |
| sf_hot_high | 0.8585 | 0.1869 |
| fs_cold_low | 1.204 | 0.2931 |
| fs_cold_high | 1.136 | 0.261 |
| fs_hot_low | 1.256 | 0.2953 |
| fs_hot_high | 1.126 | 0.2656 |
| ff_hot_low | 1.142 | 0.2406 |
| ss_cold_high | 1.019 | 0.2031 |
| ss_hot_bcs | 1.335 | 0.253 |
| ff_cold_wcs | 1.087 | 0.2036 |

## loop

| Crossing | pm_deg | ugf_mhz | bias_pm_deg | startup_lv_peak_v | startup_vg_err_mv |
|---|---|---|---|---|---|
| sf_cold_low | 142.8 | 3.583 | 69.91 | 1.223 | 0.0005 |
| sf_cold_high | 180 | none | 70.24 | 1.426 | 0.0002 |
| sf_hot_low | 180 | none | 57.31 | 1.255 | 0.0003 |
| sf_hot_high | 180 | none | 57.55 | 1.458 | 0.0004 |
| fs_cold_low | 68.94 | 57.02 | 70.15 | 1.247 | 0.0003 |
| fs_cold_high | 82.27 | 35.19 | 70.22 | 1.449 | 0 |
| fs_hot_low | 97.18 | 14.74 | 56.94 | 1.307 | 0.0004 |
| fs_hot_high | 111.5 | 8.689 | 57.03 | 1.508 | 0.0001 |
| ff_hot_low | 126.1 | 5.176 | 52.14 | 1.322 | 0.0002 |
| ss_cold_high | 118.1 | 8.2 | 76.62 | 1.399 | 0.0001 |
| ss_hot_bcs | 124.2 | 5.102 | 49.47 | 1.249 | 0.0002 |
| ff_cold_wcs | 111.4 | 10.2 | 77.07 | 1.482 | 0.0001 |

## pa

| Crossing | p1db_dbm | pae_p1db_pct | gain_bo10_db | vpk_lv_cell_v | vpk_lv_driver_v | vpk_hv_v | em_ratio | model_err_db |
|---|---|---|---|---|---|---|---|---|
| sf_cold_low | 16.59 | 24.49 | 21.38 | 1.107 | 1.357 | 3.05 | 0.5949 | 0.0604 |
| sf_cold_high | 17.43 | 24.6 | 21.87 | 1.242 | 1.473 | 3.419 | 0.6499 | 0.0511 |
| sf_hot_low | 16.31 | 22.43 | 17.42 | 1.173 | 1.406 | 2.951 | 0.5997 | 0.0399 |
| sf_hot_high | 17.52 | 23.69 | 17.94 | 1.236 | 1.529 | 3.325 | 0.6673 | 0.0391 |
| fs_cold_low | 16.17 | 22.96 | 21.59 | 1.087 | 1.324 | 3.018 | 0.5858 | 0.0796 |
| fs_cold_high | 16.76 | 22.27 | 22.02 | 1.287 | 1.442 | 3.349 | 0.6287 | 0.0888 |
| fs_hot_low | 16.29 | 22.14 | 17.78 | 1.082 | 1.378 | 2.944 | 0.585 | 0.0339 |
| fs_hot_high | 17.31 | 22.87 | 18.27 | 1.336 | 1.521 | 3.346 | 0.6843 | 0.0241 |
| ff_hot_low | 15.79 | 21.19 | 17.66 | 1.132 | 1.359 | 2.968 | 0.5428 | 0.0397 |
| ss_cold_high | 18 | 25.85 | 21.98 | 1.232 | 1.514 | 3.43 | 0.7409 | 0.0458 |
| ss_hot_bcs | 15.8 | 21.91 | 16.69 | 1.128 | 1.375 | 2.941 | 0.5286 | 0.0574 |
| ff_cold_wcs | 16.63 | 20.99 | 22.36 | 1.335 | 1.441 | 3.346 | 0.666 | 0.129 |

## Misses

None in this run.
