# Drain rings past the hv limit when the carrier stops

## What failed

tb_carrier at 1.32 V stops the carrier at four phases and restores it after 62.5 periods. In the first circuit the hv cascode saw 3.81 V (ss), 4.01 V (tt) and 4.80 V (ff) from drain to mid node after a stop, against 3.6 V, and the drain reached 5.9 V at ff.

## Cause

The waveforms of single stops at ff and 1.32 V showed that the ring is not a free ring of a switch resting open. A stop at 90 or 180 degrees leaves the buffer's output near the driver's threshold for about 0.5 ns, because its rest level is only about 150 mV below the second inverter's trip point. The last pulse of the high segment then lasts 1.4 to 1.5 ns instead of 1.06 ns, and L_feed winds up to 43 to 47 mA against 33 mA in steady operation. When the switch opens, that current rings the drain to 5.3 to 5.9 V on the second hump of the off phase. A stop at 270 degrees gives a normal last pulse and a normal peak (2.7 V from drain to mid node).

## Attempts

Each attempt was run through tb_carrier at ss, tt and ff with the supply at 1.32 V (signoff sim, schematic with estimated wire loads). The last line is the sign-off run of the extracted core.

| # | Change | carrier_vds_hv (ss, tt, ff) | carrier_vdg_hv | carrier_vds_lv | Kept |
|---|---|---|---|---|---|
| 0 | first circuit | 3.81, 4.01, 4.80 V | 4.33 V at ff | 1.351 V at ss | |
| 1 | on-time limit of about 1.2 ns on the high segment (third NAND input from an RC timer on in) | 3.73 V (ss), 2.85 V (ff) | 3.11 V | 1.349 V at ss | yes |
| 2 | attempt 1, and the lift clamp switched by pumpb instead of en | 3.58, 3.08, 3.79 V | 3.32 V | 1.52 V at ff | no |
| 3 | attempt 1, and the clamp switched by a pump activity node that decays in about 20 ns | 3.52, 3.27, 3.12 V | 2.88 V | 1.348 V at ss | yes |
| 3, extracted | attempt 3 with the drawn core extracted, the rail shunt in the buffer and the low rppd at 25 ohm | 3.72, 3.66, 3.54 V | 3.00 V | 1.304 V at ss | |

- Attempt 1 removed every stop peak: the worst stop now gives 3.24 V at ss and 2.85 V at ff. What remained were the restores at ss, up to 3.73 V. After 144 ns without a carrier the clamp had pulled the lift down to 1.33 V, so the first cycles ran with low cascode gates and low mid nodes. In a single restore with the lift held at 1.65 V the same restore gave 3.45 V.
- Attempt 2 kept the lift up in the gaps but halved the clamp's duty while pumping. The lift rose at every corner, the high mid node followed it, and the lv switch saw 1.52 V at ff in tb_carrier and 1.42 V in tb_pa at ss and 1.32 V, where the range step also fell to 6.6 dB. It was dropped.
- Attempt 3 keeps the clamp fully on while the pump runs and lets it go about 20 ns after the pump stops. The lift then decays through the 17 kohm floor alone and is still near 1.55 V when the carrier returns.

## Result on the extracted core

Attempts 1 and 3 are in the circuit. In the sign-off run with the drawn core extracted (driver, switch and cascode bias), every stop stays at 3.07 V or less, and carrier_vdg_hv (3.00 V) and carrier_vds_lv (1.304 V) are met. carrier_vds_hv is missed at two corners by the restores: 3.72 V at ss, 3.66 V at tt and 3.54 V at ff. The extraction adds about 0.7 pF to the high mid node and 0.5 pF to the drain, and the first cycles after the carrier returns then open a larger gap from drain to mid node. In single restores at ss on the extracted core, taking the mid-node cmim from four units to three or two lowered the peak only to 3.67 V and 3.60 V, at the cost of the lv switch's margin, so that was not kept. After three recorded attempts the row stays in signoff/pending with its best figure.

A carrier that first arrives long after en has risen finds the lift at VDD, like a restore after a long gap. A single run of that case at ss and 1.32 V on the schematic gave 3.75 V, so the carrier must be running before en rises. The README states this rule, and tb_pa and tb_carrier start every burst that way.
