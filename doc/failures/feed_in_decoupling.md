# Stage oscillating after a carrier stop, with the ramp block in the feed

## What failed
With the ramp block first in the feed, tb_carrier at ff and 1.32 V read 35.7 mA with no carrier in the gap after the stop at 0 deg, and 7.76 V on the hv cascode at the restore. The input buffer, the driver and the switches went on switching at about 970 MHz with no carrier, with 0.8 V peak to peak of bounce on the chip's vss.

## Cause
feed_in carried 20 pF of cmim to vss, as vdd does. With the 1 nH bond wire it made a resonance near 1.1 GHz that the stage's own current pulses excited, and its current returned through the chip's vss bond wires. The bounce reached the self-biased input buffer, which sits at its trip point with no carrier, and closed a loop through the driver and the switch.

## Fix
feed_in has no decoupling of its own. A scratch run of the same stop with the capacitor removed settled at once (no current in the gap, 0.12 V of vss bounce at the stop). The same capacitor with 6 ohm of rppd in series also settled, but left the drain 0.8 V higher at the stop.
