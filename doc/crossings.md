# Crossings

The sign-off corners pair slow devices with the low supply and cold, and fast devices with the top supply and heat. We ran each block's shortest bench once more at the crossings that the specification's ranges allow, outside CI, with `make crossings` on commit 194ef9c (2026-12-23). The driver, the switch and the cascode bias were simulated from their extracted netlists, the rest from the schematic. The slow and cold corner is repeated beside the crossings.

| Case | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ss_1p08V_m40C | ss | 1.08 V | -40 C | wcs |
| ff_1p08V_85C | ff | 1.08 V | 85 C | bcs |
| ss_bcs_1p08V_m40C | ss | 1.08 V | -40 C | bcs |
| ff_wcs_1p32V_85C | ff | 1.32 V | 85 C | wcs |

tb_pa ran each case at its own supply and again at 1.32 V for the stress figures.

## Whole amplifier

| Figure | Limit | ss_1p08V_m40C | ff_1p08V_85C | ss_bcs_1p08V_m40C | ff_wcs_1p32V_85C |
|---|---|---|---|---|---|
| pout_hi_dbm | at least 7 | 7.66 | 8.69 | 8.39 | 9.93 |
| de_hi_pct | at least 40 | 60.9 | 57.7 | 56.4 | 59.6 |
| pae_hi_pct | at least 28 | 43.7 | 43.2 | 43.1 | 44.9 |
| step_db | 6.5 to 9.5 | 7.60 | 7.82 | 6.82 | 7.98 |
| h2_hi_dbc | at most -30 | -35.7 | -39.7 | -39.3 | -36.7 |
| h2_lo_dbc | at most -30 | -35.2 | -36.0 | -33.3 | -37.6 |
| fout_hi_mhz | 433.80 to 434.04 | 433.89 | 433.92 | 433.92 | 433.92 |
| vds_lv_max_v at 1.32 V | at most 1.32 | 1.237 | 1.213 | 1.233 | 1.162 |
| vds_hv_max_v at 1.32 V | at most 3.6 | 2.77 | 2.60 | 2.92 | 2.82 |
| vdg_hv_max_v at 1.32 V | at most 3.6 | 2.74 | 2.68 | 2.69 | 2.65 |
| pm_deg (tb_inbuf_loop) | at least 60 | 66.1 | 71.5 | 65.1 | 71.2 |
| settle_ns (tb_inbuf_start) | at most 500 | 34.5 | 14.2 | 19.0 | 24.2 |
| settle_ns (tb_cbias_start) | at most 200 | 158 | 59 | 174 | 36 |
| lift_mv (tb_cbias_start) | at least 100 | 503 | 251 | 667 | 135 |

Every row holds at every crossing. The closest are the range step with bcs passives at ss (6.82 dB against 6.5 dB), where the low segment's rppd is at its lowest, and the cascode gate's settling in the same case (174 ns against 200 ns).

## Drawn blocks alone

| Figure | Limit | ss_1p08V_m40C | ff_1p08V_85C | ss_bcs_1p08V_m40C | ff_wcs_1p32V_85C |
|---|---|---|---|---|---|
| ron_hi_ohm (tb_switch) | at most 4 | 3.55 | 4.003, 3.876 after the fix | 3.51 | 3.70 |
| edge_ps (tb_driver) | at most 120 | 64.5 | 46.2 | 63.4 | 36.1 |
| lift_hi_mv (tb_cbias) | at least 100 | 527 | 308 | 650 | 217 |

The switch missed its own budget by 3 mohm with fast devices at 85 C and 1.08 V. The hv cascode takes the larger share of the drop there, so its high segment was widened from 150 to 160 fingers (doc/failures/switch_ron_hot_low.md). The switch then gives 3.876 ohm at that crossing (`signoff sim signoff/pa_core.toml tb_switch --corner ff_1p32V_85C --at vdd=1.08`), and the case stays as the row switch_ron_hot_low of signoff/pa_core.toml. With the wider switch, tb_pa at ss with bcs passives and 1.08 V gave a step of 6.78 dB (6.82 dB before), 8.39 dBm and 56.0 percent; the other figures of the tables above were not run again.

## Low range through the carrier benches

The carrier benches run the high range. The low range was run through them as a crossing, at 1.32 V and on the extracted core, by the low-range part of `make crossings` (signoff sim with range = 0). Only three of the twelve runs were made, on the circuit with the first sizing of the restart hold-off (a release of 25 to 40 ns), and all three stayed within the limits:

| Bench, corner | vds_hv_max_v | vdg_hv_max_v | vds_lv_max_v |
|---|---|---|---|
| tb_carrier_enable, ss | 2.60 | 2.68 | 1.288 |
| tb_carrier_gap, ff | 2.62 | 2.74 | 1.212 |
| tb_carrier_late, ff | 2.63 | 2.76 | 1.212 |

The tables above are from an earlier circuit. `make crossings` was not run again after the restart hold-off and the new range gating.
