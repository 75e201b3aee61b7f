# Turn-on attempt 3: smaller trap capacitor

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
