# Drain rings past the hv limit when the carrier stops

## What failed

tb_carrier at 1.32 V stops the carrier at four phases and restores it after 62.5 periods. In the first circuit the hv cascode saw 3.81 V (ss), 4.01 V (tt) and 4.80 V (ff) from drain to mid node after a stop, against 3.6 V, and the drain reached 5.9 V at ff.

## Cause

The waveforms of single stops at ff and 1.32 V showed that the ring is not a free ring of a switch resting open. A stop at 90 or 180 degrees leaves the buffer's output near the driver's threshold for about 0.5 ns, because its rest level is only about 150 mV below the second inverter's trip point. The last pulse of the high segment then lasts 1.4 to 1.5 ns instead of 1.06 ns, and L_feed winds up to 43 to 47 mA against 33 mA in steady operation. When the switch opens, that current rings the drain to 5.3 to 5.9 V on the second hump of the off phase. A stop at 270 degrees gives a normal last pulse and a normal peak (2.7 V from drain to mid node).

## Attempts

Each attempt was run through tb_carrier at ss, tt and ff with the supply at 1.32 V (signoff sim, schematic with estimated wire loads). The line of attempt 3 on the extracted core is its sign-off run, and attempt 4 was run with signoff sim on the extracted core. From attempt 4 on, tb_carrier holds the stops at 0 and 270 deg and tb_carrier_enable the stops at 180 and 90 deg and the enable toggle, and the figures are the worse of the two benches.

| # | Change | carrier_vds_hv (ss, tt, ff) | carrier_vdg_hv | carrier_vds_lv | Kept |
|---|---|---|---|---|---|
| 0 | first circuit | 3.81, 4.01, 4.80 V | 4.33 V at ff | 1.351 V at ss | |
| 1 | on-time limit of about 1.2 ns on the high segment (third NAND input from an RC timer on in) | 3.73 V (ss), 2.85 V (ff) | 3.11 V | 1.349 V at ss | yes |
| 2 | attempt 1, and the lift clamp switched by pumpb instead of en | 3.58, 3.08, 3.79 V | 3.32 V | 1.52 V at ff | no |
| 3 | attempt 1, and the clamp switched by a pump activity node that decays in about 20 ns | 3.52, 3.27, 3.12 V | 2.88 V | 1.348 V at ss | yes |
| 3, extracted | attempt 3 with the drawn core extracted, the rail shunt in the buffer and the low rppd at 25 ohm | 3.72, 3.66, 3.54 V | 3.00 V | 1.304 V at ss | |
| 4, extracted | attempts 1 and 3, and the high segment held off after a gap until the carrier has run on the low segment (restart hold-off) | 2.98, 2.87, 3.28 V | 2.35 V at ff | 1.294 V at ss | yes |
| 5, extracted | attempt 4 with a release of a few carrier periods, and a 28 ns gap added to tb_carrier_gap | 3.03, 2.87, 3.29 V | 2.34 V at ff | 1.294 V at ss | yes |
| 6, extracted | a release of 1.4 to 1.9 ns from an rppd timer, and keepers of the high NAND switched by en (tb_carrier_short, gaps of 0.5 to 16 ns) | 2.99, 3.14, 3.07 V | 2.54 V at ff | 1.306 V at ss | yes |

- Attempt 1 removed every stop peak: the worst stop now gives 3.24 V at ss and 2.85 V at ff. What remained were the restores at ss, up to 3.73 V. After 144 ns without a carrier the clamp had pulled the lift down to 1.33 V, so the first cycles ran with low cascode gates and low mid nodes. In a single restore with the lift held at 1.65 V the same restore gave 3.45 V.
- Attempt 2 kept the lift up in the gaps but halved the clamp's duty while pumping. The lift rose at every corner, the high mid node followed it, and the lv switch saw 1.52 V at ff in tb_carrier and 1.42 V in tb_pa at ss and 1.32 V, where the range step also fell to 6.6 dB. It was dropped.
- Attempt 3 keeps the clamp fully on while the pump runs and lets it go about 20 ns after the pump stops. The lift then decays through the 17 kohm floor alone and is still near 1.55 V when the carrier returns.

## Restart hold-off

The restores were the last open case, and a restore after a 1.04 us gap gave 3.68 V at ss and 3.63 V at tt on the extracted core. Probe runs at ss and 1.32 V showed why the en rise stays soft while a restore does not. At the en rise the quiet rail starts from the standby divider (1.05 V) and the buffer's self-bias settles over tens of ns. At a restore the rail and buffer are at full strength, the tank is at rest and the lift has decayed, and the first high-segment pulse winds L_feed up from rest. A carrier that first arrives long after en is the same case, and gave 3.56 V at ss with 380 ns between en and the carrier.

Attempt 4 holds the high segment off after a gap. In the driver, idle is emptied by every pulse of in and charges through 200 kohm while the carrier is away, and ready, which gates the high segment's select, falls as soon as idle passes an nmos threshold. When the carrier comes back, ready charges again through 200 kohm, so the low segment and the pump run alone for a while first. The low segment's rppd bounds its current while it rings the tank up, and the pump restores the lift. While en is low, idle is held at vss and ready at vq, so the en rise with the carrier present is unchanged.

- The worst restore phase was taken from tb_carrier before the change, where the four restores at 1.32 V peaked at 3.648, 3.338, 3.684 and 3.581 V at ss for phases 180, 90, 0 and 270 deg (3.586, 2.969, 3.608, 3.524 V at tt, and 3.491, 3.100, 3.481, 3.459 V at ff). The new benches restore and start the carrier at 0 deg.
- A first sizing (600 fF on ready) held the high segment off for about 240 ns at ss and 150 ns at tt, measured from the carrier's arrival to sel_hi. The kept sizing has 2.7 times less capacitance on ready.
- Gaps shorter than the release are not held off. At ss and 1.32 V, gaps of 19.6 ns and 28.8 ns ending at 0 deg gave 3.62 and 3.63 V with the first sizing, whose release is the same as the kept one.

## Gaps shorter than the release

With attempt 5 the release came 10 to 11 ns after the last pulse at tt, 12 to 13 ns at ff and 16 to 17 ns at ss, and a gap just shorter than that restarted the high segment at full strength into a tank that had mostly rung down. tb_carrier_short adds restores after gaps of 0.5, 0.7, 2.3, 9.5, 12.0, 15.0 and 16.0 ns, each from a stop at 0 deg, at 1.32 V. With attempt 5 it gave 3.66 V on the hv cascode at ss after 15.0 ns, 4.07 V at tt after 2.3 ns and 4.36 V at ff after 0.7 ns, and 1.41 and 1.44 V on the lv devices at tt and ff (signoff sim on the extracted core). Probe runs of single restores found three causes.

- A gap of one carrier period takes out one buffer pulse, so in stays low for 3.5 ns instead of 1.3 ns. The tank and L_feed ring in that time, and the next pulse winds L_feed up to 50 mA against 32 to 35 mA in steady operation. No release of ten or more ns can catch that.
- At ff a gap of 0.5 to 1.0 ns leaves in low for 1.6 to 2.0 ns and then gives a runt of 0.3 to 0.7 ns. With the high segment switching on the runt, the next pulse started with L_feed 14 mA above its steady value and the drain reached 5.4 V.
- The high NAND's stack keepers were switched by sel_hi_n. With sel_hi low they tied the stack to vss below the in device, which then fought the select pmos, and g_hi kept switching at up to 1.16 V in the low range and through every hold-off. The hold-off only shortened the high segment's pulses.

Attempt 6 mends all three. idle charges through 26 kohm of rppd from a switch on the vq side into an inverted pmos gate, and two inverters trip gone once in has been low for about 1.43 ns at ff, 1.66 ns at tt and 1.95 ns at ss (probe runs outside CI of the drawn driver's extracted netlist alone, fed pulses of 1.06 ns every 2.30 ns). Steady operation leaves in low for 1.26 to 1.32 ns. The first rppd sizing, with the switch on the idle side as before, tripped at 1.9 ns at ff and 2.8 ns at ss, because the switch lost its gate drive as idle rose. A 6 um nmos empties xcready while gone is still high, so a trip at the edge still holds off in full. The keepers now follow en_n, as those of the low and pump NANDs do. Runs of single restores at ff before the layout showed the margin on the low side: a 0.3 ns gap (in low for 1.44 ns, held off in part) gave 2.82 V and 1.256 V, and a 0.4 ns gap, held off only in part with a weaker xreadyn, 3.12 V and 1.326 V.

In the clean-clone sign-off run of 7598d69 (extracted core), tb_carrier_short gives at most 3.14 V on the hv cascode (tt, after the 0.5 ns gap), 2.54 V from drain to gate and 1.306 V on the lv devices (ss, the input buffer's second inverter, as in the other carrier benches). The worst of the four other carrier benches is 3.07 V, against 3.30 V before, and the idle current moved by at most 5 uA. tb_cbias_start settles in 172.2 ns at ss as before.

Two figures moved the other way, because the high segment no longer switches in a hold-off. At ff every start of the high segment after a hold-off now reads 3.04 to 3.07 V, where the restore after 1.04 us read 2.68 V with attempt 4, and the en rise is held off too, so tb_pa's vds_hv at ff rose from below 2.89 V to 3.04 V and the drain's peak against vss to 4.02 V. In the low range g_hi no longer switches, and the low range gives 0.3 dB more power at tt and ff (step 7.43, 7.54 and 7.79 dB at ss, tt and ff, against 7.47 to 8.09 dB before). The model's worst error at 1.2 V fell from 0.40 to 0.25 dB (ss, low range). drain_on_hi is 2.18 V at ff, 0.94 V at tt and 0.43 V at ss, no worse than before.

## Result on the extracted core

Attempts 1, 3, 4, 5 and 6 are in the circuit. The runs below are signoff sim of the four carrier benches with attempt 4, on the extracted core at 1.32 V, high range (hv drain to source, worst device). The sign-off run with attempt 5 is in the table of attempts.

| Bench | Event | ss | tt | ff |
|---|---|---|---|---|
| tb_carrier | en rise | 2.98 | 2.80 | 2.26 |
| tb_carrier | stops at 0 and 270 deg | 2.26 | 2.27 | 3.28 |
| tb_carrier | restores after 144 ns at 180 and 90 deg | 2.70 | 2.80 | 2.69 |
| tb_carrier_enable | stops at 180 and 90 deg | 2.83 | 2.87 | 2.82 |
| tb_carrier_enable | restores after 144 ns at 0 and 270 deg | 2.76 | 2.79 | 2.93 |
| tb_carrier_enable | en fall and en rise with the carrier running | 2.95 | 2.73 | 2.53 |
| tb_carrier_gap | restore after 1.04 us at 0 deg | 2.84 | 2.79 | 2.68 |
| tb_carrier_late | carrier 1.04 us after en at 0 deg | 2.92 | 2.79 | 2.92 |

Every restore now stays below the en rise at ss and tt, and every row of the four benches is met, the worst being 3.28 V (the stop at 0 deg at ff, against 3.22 V before). carrier_vdg_hv is 2.35 V at worst and carrier_vds_lv 1.294 V. The idle current is unchanged (0.705, 0.955 and 1.270 mA at ss, tt and ff).

A gap shorter than the release (25 to 40 ns) still restarted the high segment at full strength. tb_carrier_gap now adds a 28 ns gap ending at 0 deg after the long one, and at ss and 1.32 V it gave 3.678 V on the hv cascode with the first release.

Attempt 5 shortens the release to a few carrier periods by taking idle's gate capacitor (xcidle) from 3u by 4u to 1u by 2.4u, a fifth of its gate area. At ss the buffer's first pulse after en can then come after the release, so the en rise is held off as well, which is as safe as a restore. With it, tb_carrier_gap at ss and 1.32 V gives 2.951 V at worst (the en rise), and the 28 ns restore 2.85 V at ss, 2.79 V at tt and 2.67 V at ff. tb_cbias_start at ss settles in 172.9 ns against 166 ns before (sign-off run of c2cdc13, extracted core).
