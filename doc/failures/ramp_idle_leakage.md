# Ramp block: idle current at the fast corner

With ramp low the block should draw at most a few uA. tb_ramp reads 3.1 uA at tt, 2.1 uA at ss and 16.2 uA at ff, 85 C, 1.32 V (schematic). Of the 16.2 uA, 12.3 uA is the header's leakage from feed_in into the bleed, and the rest is the reference and the keeper.

Each header device has its gate on its source while off, so the stack of two leaks about as one device at half the drain voltage. The lv pmos leaks 3.3 uA per mm of width at 1.32 V and 85 C at 0.13 um length, and the header needs 6.8 mm in each device for its 0.75 ohm at ss, -40 C, 1.08 V. A weaker bleed lets the feed float up and the leakage fall, but an earlier version with a 50 kohm rhigh bleed left 141 mV on the feed at ff, above the stage's fitted knee there (67 mV), so a burst would start with a step.

Not fixed. A DC run of the lv pmos gives 0.93 uA per mm at 0.18 um length (31 percent more on-resistance per mm), so a 0.18 um top device of 8.8 mm would cut the leakage to about a third, at about 1.8 times its gate area and a longer delay before the ramp down.
