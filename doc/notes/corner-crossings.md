# Corner crossings

## Loop-through outputs held at vdd

`make crossings` was run on the design with lna_through in the top level and its outputs held at vdd with lten low, every cell extracted (3 min 33 s wall, 23.9 CPU-minutes). The row gain_low_supply_hot adds the sparam bench at 1.08 V at each crossing.

| crossing | gain_min_db | s11_max_db | k_min | k_cm_min | cancel_ratio against (R_F + R_S)/R_S | null at 100 MHz | IIP3 | start_us | phase margin | ota_margin_v | loop headroom |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, bcs, 1.08 V, -40 C | 14.24 | -13.90 | 1.82 | 0.44 | 7.37 / 6.48 (+13.8%) | -20.5 dB | +7.90 dBm | 0.18 | 56.8 deg | 0.295 | 0.185 V |
| ff, wcs, 1.32 V, 125 C | 10.12 | -9.83 | 2.34 | 0.62 | 6.16 / 7.74 (-20.4%) | -18.1 dB | +9.29 dBm | 0.14 | 63.2 deg | 0.245 | 0.075 V |
| ff, bcs, 1.08 V, 125 C | 10.21 | -13.88 | 2.15 | 0.64 | 6.24 / 6.59 (-5.3%) | -22.2 dB | +9.05 dBm | 0.14 | 50.2 deg | 0.259 | 0.101 V |
| ss, wcs, 1.32 V, -40 C | 14.79 | -13.81 | 1.98 | 0.44 | 7.03 / 7.59 (-7.5%) | -22.0 dB | +5.67 dBm | 0.10 | 68.8 deg | 0.560 | 0.411 V |

At 1.08 V the sparam bench gives:

| crossing at 1.08 V | gain_min_db | s11_max_db | k_min | k_cm_min |
|---|---|---|---|---|
| ff, wcs, 125 C | 9.15 | -8.73 | 2.41 | 0.64 |
| ss, wcs, -40 C | 14.12 | -11.78 | 1.99 | 0.44 |

Every block works at every crossing. The gain misses its 10 dB at ff with wcs passives, 125 C and 1.08 V (9.15 dB), a crossing of both the supply and the passives that the four corners above do not hold. Before the outputs were held at vdd it gave 8.49 dB with S11 at -6.91 dB there (`signoff sim benches/crossings.toml sparam --corner ff_wcs_hot --at vdd=1.08` on the tree before the change). The cause is not traced, and the case stands in signoff/pending. The condition misses its 15% at ff with wcs passives (-20.4%), as in the record below. IIP3 at ss with wcs passives and 1.32 V is +5.67 dBm, under the +6 dBm of the stretch rows, which gate nothing. The common-mode K is below 1 at every crossing, as at every locked corner.

## Held share and threshold loop

`make crossings` was run again on the design with the M4 share set by matched mirrors, the replica loop on the M5 gates and the two-stage threshold loop (extracted core, bias_ref and replica_cm schematic, 2 min 47 s wall). It now also runs the iip3 bench, and missed rows are printed rather than failed.

| crossing | gain_min_db | s11_max_db | k_min | k_cm_min | cancel_ratio against (R_F + R_S)/R_S | null at 100 MHz | IIP3 | start_us | phase margin | ota_margin_v | loop headroom |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, bcs, 1.08 V, -40 C | 14.61 | -15.71 | 1.70 | 0.44 | 7.36 / 6.46 (+13.9%) | -20.6 dB | +7.80 dBm | 0.18 | 57.8 deg | 0.265 | 0.185 V |
| ff, wcs, 1.32 V, 125 C | 10.81 | -11.93 | 2.13 | 0.61 | 6.15 / 7.72 (-20.3%) | -18.3 dB | +9.26 dBm | 0.12 | 64.0 deg | 0.254 | 0.075 V |
| ff, bcs, 1.08 V, 125 C | 10.80 | -17.21 | 1.95 | 0.64 | 6.24 / 6.57 (-5.1%) | -22.5 dB | +9.02 dBm | 0.14 | 51.9 deg | 0.269 | 0.101 V |
| ss, wcs, 1.32 V, -40 C | 15.31 | -17.56 | 1.85 | 0.44 | 7.02 / 7.58 (-7.3%) | -22.3 dB | +5.67 dBm | 0.08 | 69.2 deg | 0.540 | 0.411 V |

Every block works at every crossing, and every binding row with a bench here holds. Two things are listed rather than mended. The condition misses its 15% at ff with wcs passives (-20.3%), because the share law follows the resistors only through the beta multiplier's part of ibn4 while (R_F + R_S)/R_S rises with R_F, and the null is still -18.3 dB deep there. The gain at the hot fast crossings is 10.8 dB, 0.8 dB inside the specification's row, because the PTAT share leaves M3 2.2 to 2.4 mA there. The common-mode K is below 1 at every crossing, as at every locked corner.

## Threshold-referenced bias, first cut

The locked corners pair slow transistors with wcs passives and fast ones with bcs, at the supply and temperature that go with them. The crossings of the ranges were run once, outside CI, with `make crossings`: each block's shortest bench (sparam for the matching stage, null for the cancelling stage, startup for the reference, loop for the replica loop) at the four corners of benches/crossings.toml, on the extracted core with bias_ref and replica_cm as schematic.

| crossing | gain_min_db | s11_max_db | k_min | k_cm_min | cancel_ratio against (R_F + R_S)/R_S | null at 100 MHz | start_us | phase margin | ota_margin_v |
|---|---|---|---|---|---|---|---|---|---|
| ss, bcs, 1.08 V, -40 C | 14.01 | -17.17 | 1.63 | 0.51 | 5.68 / 6.48 | -22.2 dB | 0.08 | 60.3 deg | 0.155 |
| ff, wcs, 1.32 V, 125 C | 15.36 | -17.78 | 1.80 | 0.43 | 8.71 / 7.74 | -24.7 dB | 0.10 | 63.4 deg | 0.250 |
| ff, bcs, 1.08 V, 125 C | 14.82 | -17.03 | 1.48 | 0.46 | 8.27 / 6.59 | -19.9 dB | 0.12 | 67.7 deg | 0.062 |
| ss, wcs, 1.32 V, -40 C | 14.67 | -15.99 | 1.81 | 0.48 | 6.60 / 7.61 | -22.2 dB | 0.10 | 63.7 deg | 0.336 |

Every block works at every crossing, and every binding row with a bench here holds: gain at least 10 dB, S11 at most -8 dB, K above 1, the reference starting within 10 us, and the replica loop's phase margin of 45 degrees. The OTA margin is thinnest at ff with bcs at 1.08 V and 125 C (62 mV against 50 mV), where the bias current is high and the supply low, as at ss_hot.

Two rows of the project's own are off here. The cancellation ratio is held only at tt, and it is 26% over (R_F + R_S)/R_S at ff, bcs, 1.08 V and 125 C, where the high bias current raises gm3 + gm5 faster than gm4; the null is still -19.9 dB deep. The common-mode K is below 1 at every crossing, as at every locked corner (design note on common-mode stability).
