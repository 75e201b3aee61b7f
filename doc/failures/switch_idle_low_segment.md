# Idle low segment overstressed its lv switch

## What failed

- With the low segment off in the high range, its mid node crept up towards the lifted gate, and the lv switch below the rppd saw 1.72 V at tt, 1.2 V.
- With its bypass bank behind the isolating rppd, the low cascode gate swung from 1.2 to 2.4 V.

## Cause

Nothing discharged the mid node in the idle segment, and the drain coupled through the hv device's Cgd into a gate with no capacitor of its own.

## Fix

The low segment switches in both ranges, so its mid node is discharged every cycle, and the 5 pF bank sits right at its gate.
