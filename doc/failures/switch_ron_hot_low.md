# Switch on-resistance over budget hot at low supply

## What failed

tb_switch gave 4.003 ohm on the extracted switch with fast devices at 85 C and 1.08 V, against the block's own budget of 4 ohm. The sign-off corners gave at most 3.65 ohm (ff, 1.32 V).

## Cause

We split the drop across the stack in an operating point of the extracted switch at 20 mA, both segments on, the lv gates at the supply and the cascode gates at 1.45 V. The low segment was sensed by a zero-volt source in its lv sources.

| Supply | hv_hi | lv_hi | High segment current | Low segment |
|---|---|---|---|---|
| 1.32 V | 44.5 mV, 2.48 ohm | 29.0 mV, 1.62 ohm | 17.96 mA | 34.0 ohm |
| 1.08 V | 44.5 mV, 2.50 ohm | 35.9 mV, 2.02 ohm | 17.82 mA | 35.3 ohm |

The hv cascode carries the larger share at both supplies. Its gate does not follow the supply in this bench, so the whole rise from 1.32 V to 1.08 V comes from the lv device, whose gate drive falls with VDD. Both devices are at their weakest at 85 C.

## Attempts

| # | Change | ron_hi_ohm, ff, 85 C, 1.08 V | Kept |
|---|---|---|---|
| 0 | hv_hi of 15 units of 10 fingers | 4.003 | |
| 1 | hv_hi of 16 units (1600u, 160 fingers), one more high unit in the middle of the hv row | 3.876 | yes |

Before drawing it, one more unit was added by hand to the extracted netlist of attempt 0. An hv unit gave 3.876 ohm and an lv unit 3.845 ohm. The hv unit was drawn because it is the larger share, it adds no load to the driver, and the hv row stays mirrored (16 high and 10 low units). The lv row could not stay mirrored with 11 high and 3 low units.

## Fix

xhv_hi has 16 units. In the hv row the middle high unit is doubled, so the row reads D HLHHLHLHHLHL HH LHLHHLHLHHLH D, and the block grows from 252 to 261 um wide. LVS matches and the KLayout DRC is clean.

At 1.08 V the hv device now drops 41.8 mV (2.34 ohm) and the lv device 36.1 mV (2.02 ohm). tb_switch gives 3.37, 3.44 and 3.52 ohm at tt, ss and ff, and 3.88 ohm at ff, 85 C and 1.08 V. The driver's edge is unchanged at 64.5 ps (ss), and the cascode lift is unchanged at 196 mV (ff).

The off-state drain capacitance rises from 1.53 to 1.59 pF at ff and 1.08 V. In tb_pa this shows as a little less drain efficiency and a slightly higher drain voltage at turn-on. The first figure of each pair is from the sign-off run of the previous design, and for ss with bcs passives from the Crossings note. The new figures come from one signoff sim run per case, with ss and bcs at 1.08 V only.

| Figure | ss, 1.08 V | ss, 1.32 V | ff, 1.32 V | ss, bcs, 1.08 V |
|---|---|---|---|---|
| pout_hi_dbm | 7.657 to 7.654 | 10.073 to 10.068 | 10.757 to 10.779 | 8.39 to 8.39 |
| de_hi_pct | 60.88 to 60.77 | 62.35 to 61.79 | 59.73 to 59.32 | 56.4 to 56.0 |
| pae_hi_pct | 43.73 to 43.65 | 48.34 to 47.96 | 46.82 to 46.60 | 43.1 to 42.8 |
| step_db | 7.599 to 7.529 | 7.228 to 7.203 | 8.119 to 8.152 | 6.82 to 6.78 |
| drain_on_hi_v | 0.400 to 0.414 | 0.775 to 0.951 | 1.946 to 2.049 | |
| vds_lv_max_v | 1.0805 to 1.0804 | 1.2370 to 1.2371 | 1.2134 to 1.2056 | |
| vds_hv_max_v | 2.124 to 2.071 | 2.768 to 2.694 | 2.599 to 2.570 | |
| vdg_hv_max_v | 2.181 to 2.128 | 2.739 to 2.674 | 2.685 to 2.658 | |

Every row of the whole amplifier that tb_pa measures at those cases is still met. The range step with bcs passives at ss, the closest of them, lost 0.04 dB. tb_carrier was not rerun with the larger hv device.
