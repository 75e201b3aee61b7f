# Cascode gate settled too slowly

## What failed

With 20 pF on the high cascode gate, a 4.4 kohm floor, 0.22 pF flying caps and a 20u hv pmos pass device, the gate was still rising 300 ns after en at tt and never reached 1.35 V in the window at ss. Output power at ss was 5.0 dBm.

## Cause

An hv pmos with 1.2 V of gate drive carries only about 0.2 mA, and the doubler delivered about the same, against some 40 pC of bank charge.

## Fix

- While en is low a 160u hv pmos holds the lift and both banks at VDD, so only the last few hundred mV come from the doubler.
- The pass device is 160u and the flying caps are 1 pF.
- The banks are 15 pF on the high gate and 5 pF on the low gate.
- The floor is 17 kohm, so it loads the doubler less.
