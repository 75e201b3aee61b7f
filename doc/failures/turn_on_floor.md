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

## What is left

A turn-on within 0.15 V at every corner needs the low segment's lead and floor dealt with in the low chain and the switch, or a shunt capacitance closer to the class E value, which the stack's own capacitance does not allow today. Any lower L_feed must be run through tb_carrier as well as tb_pa. A shorter on-time limit on top of the 21 nH retune (the last line of the table, run with the restart hold-off in the driver) did not move ff and took pout_hi at ss to 0.25 dB of its limit, so it was not kept either. The rows drain_on_hi and drain_on_hi_top stay open in signoff/pending.
