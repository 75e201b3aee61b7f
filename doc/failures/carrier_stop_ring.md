# Drain rings past the hv limit when the carrier stops

## What failed

tb_carrier at 1.32 V stops the carrier at four phases and restores it after 62.5 periods. In the first circuit the hv cascode saw 3.81 V (ss), 4.01 V (tt) and 4.80 V (ff) from drain to mid node after a stop, against 3.6 V, and the drain reached 5.9 V at ff.

## Cause

The waveforms of single stops at ff and 1.32 V showed that the ring is not a free ring of a switch resting open. A stop at 90 or 180 degrees leaves the buffer's output near the driver's threshold for about 0.5 ns, because its rest level is only about 150 mV below the second inverter's trip point. The last pulse of the high segment then lasts 1.4 to 1.5 ns instead of 1.06 ns, and L_feed winds up to 43 to 47 mA against 33 mA in steady operation. When the switch opens, that current rings the drain to 5.3 to 5.9 V on the second hump of the off phase. A stop at 270 degrees gives a normal last pulse and a normal peak (2.7 V from drain to mid node).

## Attempts

Each attempt was run through tb_carrier at ss, tt and ff with the supply at 1.32 V (signoff sim, schematic with estimated wire loads).

| # | Change | carrier_vds_hv (ss, tt, ff) | carrier_vdg_hv | carrier_vds_lv | Kept |
|---|---|---|---|---|---|
| 0 | first circuit | 3.81, 4.01, 4.80 V | 4.33 V at ff | 1.351 V at ss | |
| 1 | on-time limit of about 1.2 ns on the high segment (third NAND input from an RC timer on in) | 3.73 V (ss), 2.85 V (ff) | 3.11 V | 1.349 V at ss | yes |
| 2 | attempt 1, and the lift clamp switched by pumpb instead of en | 3.58, 3.08, 3.79 V | 3.32 V | 1.52 V at ff | no |
| 3 | attempt 1, and the clamp switched by a pump activity node that decays in about 20 ns | 3.52, 3.27, 3.12 V | 2.88 V | 1.348 V at ss | yes |

- Attempt 1 removed every stop peak: the worst stop now gives 3.24 V at ss and 2.85 V at ff. What remained were the restores at ss, up to 3.73 V. After 144 ns without a carrier the clamp had pulled the lift down to 1.33 V, so the first cycles ran with low cascode gates and low mid nodes. In a single restore with the lift held at 1.65 V the same restore gave 3.45 V.
- Attempt 2 kept the lift up in the gaps but halved the clamp's duty while pumping. The lift rose at every corner, the high mid node followed it, and the lv switch saw 1.52 V at ff in tb_carrier and 1.42 V in tb_pa at ss and 1.32 V, where the range step also fell to 6.6 dB. It was dropped.
- Attempt 3 keeps the clamp fully on while the pump runs and lets it go about 20 ns after the pump stops. The lift then decays through the 17 kohm floor alone and is still near 1.55 V when the carrier returns.

## Fix

Attempts 1 and 3 are in the circuit. carrier_vds_hv and carrier_vdg_hv are met at every corner. carrier_vds_lv is still missed at ss by the buffer output's overshoot when the carrier returns (1.333 V from buffered to vq, with the pump rppd raised to 400 ohm). That belongs to the quiet rail's headroom and is listed in signoff/pending.

A carrier that first arrives long after en has risen finds the lift at VDD, like a restore after a long gap. A single run of that case at ss and 1.32 V gave 3.75 V, so the carrier must be running before en rises. The README states this rule, and tb_pa and tb_carrier start every burst that way.
