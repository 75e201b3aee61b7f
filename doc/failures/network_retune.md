# Load network detuned on the transistor stack

## What failed

- The planned network (a large trap, feed reactance equal to R) gave a double-humped drain waveform, 2 V on the drain at turn-on and 52.7% drain efficiency.
- With the real driver and both segments in place, L_feed at 42.6 nH and a 0.38 pF trim left 1.6 V on the drain at turn-on at tt, with 53% drain efficiency.

## Cause

The stack's own drain capacitance, with the low segment's hv device, already exceeds the shunt capacitance that the plan gave to the trim.

## Fix

L_feed was set to 30 nH and the trim to the smallest cmim. In the sign-off run on the schematic at tt the drain was at 0.40 V with a slope near zero at turn-on, and drain efficiency was 56.7%. That turn-on was read where the gate crossed 0.5 V.

## Retune on the extracted core

With the drawn core extracted and the turn-on read where the gate rises through the lv threshold, the drain was at 1.01 V at tt, 0.40 V at ss and 2.22 V at ff. L_feed is now 21 nH, and the high NAND's NMOS are 2.2u so that the high segment turns on 80 to 110 ps later. C0, C2, L0, L2, the match and the trim are unchanged. tb_pa on the extracted core gives:

| Corner | Drain at turn-on | Slope | At 1.32 V | Output power | Drain efficiency | PAE | Step |
|---|---|---|---|---|---|---|---|
| tt | 0.284 V | -1.27 V/ns | 0.334 V | 9.75 dBm | 62.8 % | 48.7 % | 8.62 dB |
| ss | 0.211 V | +0.28 V/ns | 0.223 V | 7.41 dBm | 59.1 % | 41.9 % | 8.92 dB |
| ff | 0.452 V | -1.88 V/ns | 0.452 V | 10.92 dBm | 63.4 % | 49.7 % | 8.33 dB |

The drain is still above 0.3 V at ff and at tt and 1.32 V. What limits it is in the failure note "High range turns on above zero drain voltage".
