# High range turns on above zero drain voltage

## What failed

Taken where the high segment's gate rises through the lv threshold (0.31 V at ff, 0.41 V at tt, 0.51 V at ss), the drain of the first drawn core was at 1.01 V and falling at 14.6 V/ns at tt, 0.40 V at ss and 2.22 V falling at 15.6 V/ns at ff. These are high range runs of a screening copy of tb_pa on the extracted core (10 ps steps, 260 ns), which gave the same output power as tb_pa to 0.01 dB. The aim was a drain within 0.15 V of zero at every corner and at 1.32 V.

## Cause

The drain is not brought down by the network. It peaks only 100 to 200 ps before the high segment turns on, because the stack's own drain capacitance and the trap, which acts as about 1.9 pF at 433.92 MHz, are several times the class E shunt capacitance for the load. The low segment turns on 110 to 300 ps ahead of the high one (its chain is shorter) and pulls the drain down through its rppd. With the low segment on, the drain settles at the network's current times about 35 ohm, so it cannot fall much below 0.12 V at ss, 0.15 to 0.2 V at tt and 0.35 to 0.45 V at ff, however late the high segment turns on.

With the low chain delayed so that both segments turn on together (screening only, ff, L_feed 22 nH), the drain was at 1.37 V at turn-on and close to its peak 200 ps earlier. The low segment's lead does most of the discharge.

## Attempts

Screening runs, high range unless a step is given, L_feed 30 nH unless stated.

| Change | Drain at turn-on | Other figures |
|---|---|---|
| L_feed 22 nH | 0.43 V at tt | |
| L_feed 16 nH | 0.20 V at tt | drain peak 3.55 V at 1.2 V |
| L_feed 18 nH | 0.13 V at ss, 0.45 V at ff | h2 -31.4 dBc at ss, -32.5 dBc at ff |
| L_feed 18 nH, high NAND NMOS 2.2u | 0.18 V at tt, 0.16 V at ss, 0.35 V at ff, 0.21 V at tt and 1.32 V | step 9.33 dB at tt and 1.32 V, low range drain efficiency 18 % |
| L0 90 nH | 0.62 V at tt | 0.6 dB less output power |
| L0 75 nH | 1.63 V at tt | |
| trap 2.9 pF with 10.3 nH, L_feed 12 nH | 0.10 V at tt | drain peak 5.0 V at 1.2 V |
| trap 2.17 pF with 14.2 nH, L_feed 15 nH | 0.11 V at tt | drain peak 4.06 V at 1.2 V |
| high NAND NMOS 1.5u, L_feed 20 nH | 0.20 V at tt, rising | high segment 210 ps later |
| high NAND NMOS 1.8u, L_feed 24 nH | 0.52 V at ss | 5.2 dBm at ss, the high segment 330 ps later |
| on-time limit rppd 28 um, L_feed 26 nH | 0.87 V at ff | acts at ff only |
| match to 60 ohm, L0 88 nH, L_feed 18 nH, NAND 2.2u | 0.28 V at ff | h2 -31.1 dBc at ff |
| match to 60 ohm, L0 90 nH, L_feed 20 nH, NAND 2.0u | 0.12 V at ss | 6.72 dBm at ss, h2 -30.5 dBc |
| L_feed 21 nH, NAND 2.2u, on-time limit's gate capacitor 2.8u (with the restart hold-off), tb_pa | 0.438 V at ff, 0.322 V at tt and 1.32 V, 0.240 V at ss | 7.25 dBm and h2 -32.2 dBc at ss |

- Lowering L_feed is the strongest lever, but below about 21 nH the low range loses power faster than the high range and the range step heads for 9.5 dB. The drain peak and the second harmonic at the cap corners rise with it.
- A larger trap capacitor lets L_feed go lower still, but the drain peak then passes what the hv device can take at 1.32 V.
- Weakening the high NAND's NMOS delays only the rising edge of g_hi. The delay grows steeply at ss, where it costs output power, and helps little there because ss already sits on its floor.

## Best candidate, not kept

L_feed at 21 nH with the high NAND's three NMOS at 2.2u was the best balance found. In tb_pa on the extracted core it gave:

| Corner | Drain at turn-on | Slope | At 1.32 V | Output power | Drain efficiency | PAE | Step |
|---|---|---|---|---|---|---|---|
| tt | 0.284 V | -1.27 V/ns | 0.334 V | 9.75 dBm | 62.8 % | 48.7 % | 8.62 dB |
| ss | 0.211 V | +0.28 V/ns | 0.223 V | 7.41 dBm | 59.1 % | 41.9 % | 8.92 dB |
| ff | 0.452 V | -1.88 V/ns | 0.452 V | 10.92 dBm | 63.4 % | 49.7 % | 8.33 dB |

Every locked row of tb_pa stayed met, with less margin on pout_hi at ss (0.41 dB), h2_hi at ss (-32.4 dBc) and the range step (8.92 dB at ss), and vds_hv rose to 3.08 V at tt and 1.32 V. tb_model gave 0.156, 0.363 and 0.057 dB at tt, ss and ff. tb_carrier at 1.32 V, however, gave 4.36 V on the hv cascode at ss (3.68 V before), 3.68 V from hv drain to gate at ff (2.96 V before) and 1.328 V on the lv devices at ff (1.305 V before). The smaller L_feed rings harder at the carrier's stops and restores, which takes two met rows past their limits. The candidate was reverted, so the circuit is back at L_feed 30 nH with the NAND at 3u.

## Smaller trap capacitor

The trap (C2 1.44 pF with L2 22.1 nH and its 1 nH bond) acts as about 1.9 pF at 433.92 MHz, so we tried a smaller C2 with a larger L2 at the same 2 f0 resonance, which takes up to 1 pF off the drain at f0. These are 13 high range runs of the screening copy of tb_pa on the extracted core (10 ps steps, the same window), each at its corner's own supply. The network is as now unless a change is given. In the sign-off run of c2cdc13 the drain was at 0.92 V at tt, 0.42 V at ss and 2.16 V at ff, with 7.57 dBm and -35.5 dBc at ss.

| Change | Corner | Drain at turn-on | Slope | Output power | h2 | Drain peak |
|---|---|---|---|---|---|---|
| C2 0.72 pF, L2 45.2 nH | tt | 0.871 V | -12.8 V/ns | 9.60 dBm | -42.8 dBc | 2.75 V |
| | ss | 0.353 V | -1.5 V/ns | 7.02 dBm | -25.7 dBc | 2.38 V |
| | ff | 1.911 V | -11.4 V/ns | 10.91 dBm | -31.4 dBc | 3.20 V |
| C2 0.72 pF, L2 45.2 nH, L_feed 36 nH | ff | 2.279 V | -9.8 V/ns | 10.78 dBm | -34.6 dBc | 3.09 V |
| C2 1.10 pF, L2 29.4 nH, L_feed 24 nH | tt | 0.491 V | -3.5 V/ns | 9.72 dBm | -45.4 dBc | 2.93 V |
| | ss | 0.287 V | -1.3 V/ns | 7.41 dBm | -29.6 dBc | 2.52 V |
| | ff | 1.412 V | -15.4 V/ns | 10.94 dBm | -32.7 dBc | 3.39 V |
| L_feed 24 nH | ff | 1.368 V | -17.3 V/ns | 10.89 dBm | -36.6 dBc | 3.48 V |
| C2 1.10 pF, L2 29.4 nH, L_feed 24 nH, L0 90 nH | ff | 0.693 V | -10.5 V/ns | 10.92 dBm | -30.7 dBc | 3.49 V |
| L_feed 24 nH, L0 90 nH | tt | 0.392 V | -1.8 V/ns | 9.18 dBm | -48.2 dBc | 3.13 V |
| | ss | 0.238 V | -1.3 V/ns | 6.78 dBm | -33.0 dBc | 2.61 V |
| | ff | 0.636 V | -9.7 V/ns | 10.85 dBm | -34.4 dBc | 3.58 V |
| L_feed 24 nH, L0 90 nH, match to 60 ohm (3.31 pF to 2.73 pF, 11.6 nH to 8.2 nH) | ss | 0.206 V | -1.3 V/ns | 6.83 dBm | -31.9 dBc | 2.66 V |
| | ff | 0.577 V | -7.0 V/ns | 11.20 dBm | -33.7 dBc | 3.59 V |

- At the same L_feed the smaller trap barely moves the turn-on. At 24 nH the drain at ff was at 1.41 V with 1.10 pF and 1.37 V with the present trap. A larger L_feed, which a smaller shunt capacitance would call for in a plain class E stage, made it worse (2.28 V at ff with 0.72 pF and 36 nH).
- The second harmonic pays for it at the cap corners. The trap's detuning reactance there grows with L2, and h2 at ss went to -29.6 dBc with 1.10 pF and -25.7 dBc with 0.72 pF, both past the specification's -30 dBc.
- A larger L0 is the strongest of these levers at ff (1.37 V to 0.64 V at L_feed 24 nH), but it cost 0.8 dB at ss and took pout_hi under 7 dBm. A match to 60 ohm did not bring the power back at ss.

No candidate came close enough to go on to tb_pa, the 1.32 V runs or the carrier benches, so the circuit was not changed.

The trap does not act at the drain as a plain capacitor would. In every run the drain in the off state has two maxima, and the second one falls at the low segment's turn-on, where the drain is still at 2.2 to 2.6 V at ff. Above 2 f0 the trap is inductive, and with the stack's own capacitance (taken as about 2 pF) it forms a parallel resonance near 3 f0. From the network's values that resonance sits at about 2.95 f0 with the present trap (about 0.9 kohm at 3 f0) and at about 2.6 f0 with 0.72 pF and 46 nH. The third harmonic it passes gives the second rise of the drain. Taking capacitance out of the trap moves this resonance but leaves the second rise, while the stack's own capacitance, which the network cannot reach, stays at the drain at every harmonic.

## What is left

A turn-on within 0.15 V at every corner needs the drain to be down before the low segment turns on, at ff above all, where the low segment is off for 1.21 ns of each period against 1.47 ns at ss. In this attempt neither the trap, L_feed, L0 nor the match brought ff below 0.58 V while keeping the output power and the second harmonic at ss. The first attempt reached 0.35 to 0.45 V at ff only with L_feed at 18 to 21 nH, which rings harder at carrier stops. What is left lies outside the load network, in the stack's own drain capacitance and in the low segment's lead and floor. Any lower L_feed must be run through tb_carrier as well as tb_pa. A shorter on-time limit on top of the 21 nH retune (the last line of the first table, run with the restart hold-off in the driver) did not move ff and took pout_hi at ss to 0.25 dB of its limit, so it was not kept either. The stack cannot simply be made smaller to take capacitance off the drain. In a sign-off run of 459a45b on the extracted core, tb_switch gave 3.37 to 3.88 ohm with both segments on, against the 4 ohm of switch_ron, and the hv width is set by the cascode's current at ss and -40 C (abitx architecture, section "Switch stack and cascode bias").

After these four attempts the rows drain_on_hi and drain_on_hi_top stay open in signoff/pending, and signoff/abitx.toml lists the attempts under out_of_reach, so the rows are still run and printed and may stand at a release.
