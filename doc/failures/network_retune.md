# Load network detuned on the transistor stack

## What failed

- The planned network (a large trap, feed reactance equal to R) gave a double-humped drain waveform, 2 V on the drain at turn-on and 52.7% drain efficiency.
- With the real driver and both segments in place, L_feed at 42.6 nH and a 0.38 pF trim left 1.6 V on the drain at turn-on at tt, with 53% drain efficiency.

## Cause

The stack's own drain capacitance, with the low segment's hv device, already exceeds the shunt capacitance that the plan gave to the trim.

## Fix

L_feed is 30 nH and the trim is the smallest cmim. In the sign-off run on the schematic at tt the drain is at 0.40 V with a slope near zero at turn-on, and drain efficiency is 56.7%.
