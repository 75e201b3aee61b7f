# Crossings

The sign-off corners pair slow devices with the low supply and cold, and fast devices with the top supply and heat. We ran each block's shortest bench once more at the crossings that the specification's ranges allow, outside CI, with `make crossings` on commit e1eff80 (2026-12-24). The driver, the switch and the cascode bias were simulated from their extracted netlists, the rest from the schematic. The slow and cold corner is repeated beside the crossings.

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
| pout_hi_dbm | at least 7 | 7.57 | 8.70 | 8.31 | 9.93 |
| de_hi_pct | at least 40 | 60.7 | 57.6 | 56.3 | 59.5 |
| pae_hi_pct | at least 28 | 43.3 | 43.2 | 42.7 | 44.8 |
| step_db | 6.5 to 9.5 | 7.57 | 7.84 | 6.94 | 7.96 |
| h2_hi_dbc | at most -30 | -35.5 | -40.0 | -39.3 | -36.6 |
| h2_lo_dbc | at most -30 | -34.7 | -35.6 | -33.2 | -37.8 |
| fout_hi_mhz | 433.80 to 434.04 | 433.89 | 433.92 | 433.91 | 433.92 |
| vds_lv_max_v at 1.32 V | at most 1.32 | 1.242 | 1.197 | 1.237 | 1.160 |
| vds_hv_max_v at 1.32 V | at most 3.6 | 2.90 | 2.47 | 2.76 | 2.65 |
| vdg_hv_max_v at 1.32 V | at most 3.6 | 2.32 | 2.61 | 2.45 | 2.51 |
| drain_on_hi_v | -0.3 to 0.3 | 0.42 | 1.41 | 0.73 | 1.52 |
| drain_on_hi_v at 1.32 V | -0.3 to 0.3 | 0.80 | 2.16 | 1.59 | 1.52 |
| pm_deg (tb_inbuf_loop) | at least 60 | 66.1 | 71.5 | 65.1 | 71.2 |
| settle_ns (tb_inbuf_start) | at most 500 | 34.5 | 14.2 | 19.0 | 24.2 |
| settle_ns (tb_cbias_start) | at most 200 | 173 | 58 | 175 | 37 |
| lift_mv (tb_cbias_start) | at least 100 | 521 | 251 | 667 | 134 |

Every row of the specification holds at every crossing. The closest are the range step with bcs passives at ss (6.94 dB against 6.5 dB), where the low segment's rppd is at its lowest, and the cascode gate's settling in the same case (175 ns against 200 ns). The turn-on rows are missed at every crossing, as at the sign-off corners (doc/failures/turn_on_floor.md).

## Drawn blocks alone

| Figure | Limit | ss_1p08V_m40C | ff_1p08V_85C | ss_bcs_1p08V_m40C | ff_wcs_1p32V_85C |
|---|---|---|---|---|---|
| ron_hi_ohm (tb_switch) | at most 4 | 3.44 | 3.876 | 3.40 | 3.56, 3.923 at 1.08 V |
| edge_ps (tb_driver) | at most 120 | 88.2 | 56.5 | 84.7 | 43.5 |
| lift_hi_mv (tb_cbias) | at least 100 | 472 | 249 | 660 | 134 |

The switch is closest to its 4 ohm with fast devices at 85 C and 1.08 V, where the hv cascode takes the larger share of the drop. Its high segment was widened from 150 to 160 fingers for that case (doc/failures/switch_ron_hot_low.md), which stays as the row switch_ron_hot_low of signoff/pa_core.toml. The wcs passives take it to 3.923 ohm there.

## Low range through the carrier benches

The carrier benches run the high range in the sign-off. The low range was run through all four of them as a crossing, at 1.32 V at each sign-off corner on the extracted core, by the low-range part of `make crossings` (signoff sim with range = 0), on the same commit. Every run stayed within the limits of the carrier rows (1.32 V for the lv devices, 3.6 V for the hv devices).

| Bench | Corner | vds_lv_max_v | vds_hv_max_v | vdg_hv_max_v |
|---|---|---|---|---|
| tb_carrier | tt | 1.261 | 2.62 | 2.73 |
| tb_carrier | ss | 1.294 | 2.63 | 2.74 |
| tb_carrier | ff | 1.246 | 2.60 | 2.72 |
| tb_carrier_enable | tt | 1.258 | 2.60 | 2.71 |
| tb_carrier_enable | ss | 1.288 | 2.56 | 2.66 |
| tb_carrier_enable | ff | 1.240 | 2.61 | 2.77 |
| tb_carrier_gap | tt | 1.243 | 2.54 | 2.67 |
| tb_carrier_gap | ss | 1.282 | 2.50 | 2.59 |
| tb_carrier_gap | ff | 1.213 | 2.62 | 2.74 |
| tb_carrier_late | tt | 1.243 | 2.52 | 2.65 |
| tb_carrier_late | ss | 1.282 | 2.46 | 2.58 |
| tb_carrier_late | ff | 1.213 | 2.64 | 2.77 |

The lv figure at ss (1.294 V in tb_carrier) is the closest, as it is in the high range. In the low range the high segment's cascode gate sits at vss, so the hv drain-gate voltage is larger than in the high range (up to 2.77 V against 2.34 V) while the drain-source voltage is smaller.
