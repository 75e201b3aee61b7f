# Lift too high at the fast corner

## What failed

- With no clamp, the lift at ff, 1.32 V, 85 C put the idle mid node at 1.38 to 1.44 V.
- Two hv diodes in series then held the lift near 1.85 V at tt, and the low segment's lv switch saw 1.72 V.

## Cause

The idle mid node rises to the cascode gate less one hv threshold, and both thresholds fall at the fast corner while the doubler grows stronger.

## Fix

One hv diode over one lv diode, gated by en. It clamps the lift near 1.37 V at ff, 1.55 V at tt and 1.73 V at ss (0.3 mA, DC run of the kit's models), so the clamp falls where the threshold does.
