# Crossings

The specification's ranges allow more combinations of process, passives and supply than its six locked corners. `make crossings` runs the rf bench of each build once, outside CI, at the crossings that `signoff/lna_KIT_crossings.toml` adds to the build's configuration: the locked corners' processes and supplies with the other passives, and the skewed processes sf and fs at both supplies. Each runs at -40, 27 and 125 C on the extracted block, without mismatch. lna_sky130 also carries the crossing of its greatest current (ss with low passives at 1.98 V) as a corner of its own configuration, so that one runs in CI.

The tables below are written by `.venv/bin/python docs/calc/crossings_table.py` from the logs of `make crossings` run on commit 9244395 (5 min 17 s on two cores). The missed rows are judged against the locked limits.

| lna_sky130 corner | Temperature | idd | S11 | S21 | NF | least mu | Rows missed |
|---|---|---|---|---|---|---|---|
| ff_hv_res_high | -40 C | 2.08 mA | -12.20 dB | 10.18 dB | 1.53 dB | 1.0029 | none |
| ff_hv_res_high | 27 C | 2.67 mA | -12.26 dB | 10.24 dB | 1.91 dB | 1.0029 | none |
| ff_hv_res_high | 125 C | 3.29 mA | -11.40 dB | 9.45 dB | 2.58 dB | 1.0029 | s21_db |
| ff_lv_res_high | -40 C | 1.73 mA | -11.20 dB | 9.13 dB | 1.64 dB | 1.0029 | s21_db |
| ff_lv_res_high | 27 C | 2.14 mA | -10.94 dB | 9.00 dB | 2.10 dB | 1.0029 | s21_db |
| ff_lv_res_high | 125 C | 2.64 mA | -10.14 dB | 8.24 dB | 2.86 dB | 1.0029 | s21_db |
| fs_hv | -40 C | 2.29 mA | -10.67 dB | 9.66 dB | 1.76 dB | 1.0030 | s21_db |
| fs_hv | 27 C | 2.88 mA | -10.47 dB | 9.79 dB | 2.19 dB | 1.0030 | s21_db |
| fs_hv | 125 C | 3.62 mA | -10.05 dB | 9.77 dB | 2.80 dB | 1.0030 | s21_db |
| fs_lv | -40 C | 1.93 mA | -9.92 dB | 8.80 dB | 1.88 dB | 1.0030 | s11_db, s21_db |
| fs_lv | 27 C | 2.42 mA | -9.75 dB | 8.98 dB | 2.35 dB | 1.0030 | s11_db, s21_db |
| fs_lv | 125 C | 3.08 mA | -9.39 dB | 9.03 dB | 2.99 dB | 1.0030 | s11_db, s21_db |
| sf_hv | -40 C | 2.37 mA | -12.82 dB | 10.15 dB | 1.59 dB | 1.0029 | none |
| sf_hv | 27 C | 3.01 mA | -12.88 dB | 10.41 dB | 1.95 dB | 1.0029 | none |
| sf_hv | 125 C | 3.74 mA | -12.65 dB | 10.44 dB | 2.47 dB | 1.0029 | none |
| sf_lv | -40 C | 2.06 mA | -12.14 dB | 9.48 dB | 1.67 dB | 1.0029 | s21_db |
| sf_lv | 27 C | 2.57 mA | -12.10 dB | 9.71 dB | 2.07 dB | 1.0029 | s21_db |
| sf_lv | 125 C | 3.22 mA | -11.88 dB | 9.80 dB | 2.61 dB | 1.0029 | s21_db |
| ss_lv_res_low | -40 C | 2.48 mA | -10.95 dB | 9.55 dB | 1.82 dB | 1.0030 | s21_db |
| ss_lv_res_low | 27 C | 3.09 mA | -10.75 dB | 9.78 dB | 2.25 dB | 1.0030 | s21_db |
| ss_lv_res_low | 125 C | 3.86 mA | -10.33 dB | 9.76 dB | 2.86 dB | 1.0030 | s21_db |

| lna_sg13g2 corner | Temperature | idd | S11 | S21 | NF | least mu | Rows missed |
|---|---|---|---|---|---|---|---|
| ff_hv_wcs | -40 C | 1.56 mA | -7.32 dB | -1.05 dB | 4.00 dB | 1.0533 | s11_db, s21_db, nf_db |
| ff_hv_wcs | 27 C | 2.08 mA | -7.21 dB | -0.45 dB | 4.37 dB | 1.0267 | s11_db, s21_db, nf_db |
| ff_hv_wcs | 125 C | 3.06 mA | -7.01 dB | -0.06 dB | 4.98 dB | 1.0072 | s11_db, s21_db, nf_db |
| ff_lv_wcs | -40 C | 1.35 mA | -7.26 dB | -1.54 dB | 4.24 dB | 1.0763 | s11_db, s21_db, nf_db |
| ff_lv_wcs | 27 C | 1.83 mA | -7.18 dB | -0.83 dB | 4.56 dB | 1.0435 | s11_db, s21_db, nf_db |
| ff_lv_wcs | 125 C | 2.74 mA | -6.99 dB | -0.38 dB | 5.15 dB | 1.0206 | s11_db, s21_db, nf_db |
| fs_hv | -40 C | 1.65 mA | -7.28 dB | -1.10 dB | 4.02 dB | 1.0562 | s11_db, s21_db, nf_db |
| fs_hv | 27 C | 2.21 mA | -7.16 dB | -0.52 dB | 4.40 dB | 1.0297 | s11_db, s21_db, nf_db |
| fs_hv | 125 C | 3.27 mA | -6.96 dB | -0.16 dB | 5.03 dB | 1.0110 | s11_db, s21_db, nf_db |
| fs_lv | -40 C | 1.41 mA | -7.22 dB | -1.62 dB | 4.28 dB | 1.0810 | s11_db, s21_db, nf_db |
| fs_lv | 27 C | 1.92 mA | -7.13 dB | -0.92 dB | 4.60 dB | 1.0476 | s11_db, s21_db, nf_db |
| fs_lv | 125 C | 2.88 mA | -6.94 dB | -0.51 dB | 5.22 dB | 1.0255 | s11_db, s21_db, nf_db |
| sf_hv | -40 C | 1.63 mA | -7.26 dB | -1.04 dB | 3.99 dB | 1.0527 | s11_db, s21_db |
| sf_hv | 27 C | 2.20 mA | -7.14 dB | -0.49 dB | 4.38 dB | 1.0270 | s11_db, s21_db, nf_db |
| sf_hv | 125 C | 3.26 mA | -6.96 dB | -0.17 dB | 5.03 dB | 1.0094 | s11_db, s21_db, nf_db |
| sf_lv | -40 C | 1.40 mA | -7.21 dB | -1.57 dB | 4.25 dB | 1.0769 | s11_db, s21_db, nf_db |
| sf_lv | 27 C | 1.91 mA | -7.12 dB | -0.89 dB | 4.59 dB | 1.0455 | s11_db, s21_db, nf_db |
| sf_lv | 125 C | 2.83 mA | -6.92 dB | -0.58 dB | 5.26 dB | 1.0270 | s11_db, s21_db, nf_db |
| ss_hv_bcs | -40 C | 1.76 mA | -7.23 dB | -1.02 dB | 3.96 dB | 1.0505 | s11_db, s21_db |
| ss_hv_bcs | 27 C | 2.38 mA | -7.12 dB | -0.52 dB | 4.38 dB | 1.0273 | s11_db, s21_db, nf_db |
| ss_hv_bcs | 125 C | 3.54 mA | -6.94 dB | -0.27 dB | 5.08 dB | 1.0120 | s11_db, s21_db, nf_db |
| ss_lv_bcs | -40 C | 1.47 mA | -7.19 dB | -1.57 dB | 4.24 dB | 1.0754 | s11_db, s21_db, nf_db |
| ss_lv_bcs | 27 C | 2.03 mA | -7.10 dB | -0.95 dB | 4.61 dB | 1.0454 | s11_db, s21_db, nf_db |
| ss_lv_bcs | 125 C | 2.99 mA | -6.88 dB | -0.77 dB | 5.37 dB | 1.0316 | s11_db, s21_db, nf_db |

No crossing stops either block: every run converged, drew a current within the idd row, and kept mu above 1.

On lna_sky130 the crossings miss the rows that the locked corners already miss (s11 and s21, pending). Two go further than the locked corners. ff with high passives at 1.62 V, the crossing of M1's least gm, gives S21 of 8.24 dB at 125 C against 8.70 dB at the worst locked point (`open:corner-least-gm`). fs at 1.62 V gives S11 of -9.39 dB at 125 C, next to the -9.34 dB of the worst locked point. On lna_sg13g2 every crossing misses s11, s21 and nf as the locked corners do, and the worst NF, 5.37 dB at ss with bcs passives, 1.08 V and 125 C, lies just above the 5.35 dB of the worst locked point.

## Mismatch, 300 samples

`make mc300` runs 300 mismatch samples of each build's rf bench at tt and 27 C (`signoff sim signoff/lna_KIT.toml rf --corner tt --samples 300`), outside CI. Each cell is the range over the samples, with its standard deviation, from `.venv/bin/python docs/calc/crossings_table.py --mc300`.

| Block | idd_ma | s11_db | s21_db | nf_db | mu_min |
|---|---|---|---|---|---|
| lna_sky130 | 2.2569 to 3.2422 (sd 0.162) | -11.877 to -10.54 (sd 0.216) | 8.9616 to 10.419 (sd 0.232) | 2.0339 to 2.2413 (sd 0.0325) | 1.003 to 1.2261 (sd 0.099) |
| lna_sg13g2 | 1.6801 to 2.3651 (sd 0.135) | -7.1554 to -7.0674 (sd 0.0159) | -1.2462 to -0.39837 (sd 0.152) | 4.3352 to 4.777 (sd 0.0785) | 1.023 to 1.067 (sd 0.00746) |

The runs are `make mc300` on commit 9244395 (47 min 24 s on two cores for both blocks). The least S21 over the samples is 8.96 dB on lna_sky130 and -1.25 dB on lna_sg13g2, and the greatest current 3.24 mA and 2.37 mA; s21_mc stays pending on both.
