# Turn-on attempt 1: load network and high chain, screening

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
