# Turn-on attempt 2: L_feed 21 nH with a weaker high NAND

L_feed at 21 nH with the high NAND's three NMOS at 2.2u was the best balance found. In tb_pa on the extracted core it gave:

| Corner | Drain at turn-on | Slope | At 1.32 V | Output power | Drain efficiency | PAE | Step |
|---|---|---|---|---|---|---|---|
| tt | 0.284 V | -1.27 V/ns | 0.334 V | 9.75 dBm | 62.8 % | 48.7 % | 8.62 dB |
| ss | 0.211 V | +0.28 V/ns | 0.223 V | 7.41 dBm | 59.1 % | 41.9 % | 8.92 dB |
| ff | 0.452 V | -1.88 V/ns | 0.452 V | 10.92 dBm | 63.4 % | 49.7 % | 8.33 dB |

Every locked row of tb_pa stayed met, with less margin on pout_hi at ss (0.41 dB), h2_hi at ss (-32.4 dBc) and the range step (8.92 dB at ss), and vds_hv rose to 3.08 V at tt and 1.32 V. tb_model gave 0.156, 0.363 and 0.057 dB at tt, ss and ff. tb_carrier at 1.32 V, however, gave 4.36 V on the hv cascode at ss (3.68 V before), 3.68 V from hv drain to gate at ff (2.96 V before) and 1.328 V on the lv devices at ff (1.305 V before). The smaller L_feed rings harder at the carrier's stops and restores, which takes two met rows past their limits. The candidate was reverted, so the circuit is back at L_feed 30 nH with the NAND at 3u.

A shorter on-time limit on top of this retune (the last line of the screening table of attempt 1, run with the restart hold-off in the driver) did not move ff and took pout_hi at ss to 0.25 dB of its limit, so it was not kept either.
