# Load network detuned on the transistor stack

## What failed

- The planned network (a large trap, feed reactance equal to R) gave a double-humped drain waveform, 2 V on the drain at turn-on and 52.7% drain efficiency.
- With the real driver and both segments in place, L_feed at 42.6 nH and a 0.38 pF trim left 1.6 V on the drain at turn-on at tt, with 53% drain efficiency.

## Cause

The stack's own drain capacitance, with the low segment's hv device, already exceeds the shunt capacitance that the plan gave to the trim.

## Fix

L_feed was set to 30 nH and the trim to the smallest cmim. In the sign-off run on the schematic at tt the drain was at 0.40 V with a slope near zero at turn-on, and drain efficiency was 56.7%. That turn-on was read where the gate crossed 0.5 V.

## Retune on the extracted core

With the drawn core extracted and the turn-on read where the gate rises through the lv threshold, the drain is at about 1.0 V at tt, 0.4 V at ss and 2.2 V at ff when the high segment starts to conduct. A retune to L_feed 21 nH with a later high segment brought it to 0.21 to 0.45 V and kept every locked row of tb_pa, but it took tb_carrier past its device rows and was reverted. L_feed stays at 30 nH and C0, C2, L0, L2, the match and the trim are unchanged. The attempts and what limits the turn-on are in the failure note "High range turns on above zero drain voltage".
