# Driver select logic kicked past the quiet rail by en

## What failed

`en` and `range_hi` come from standard cells on VDD with edges of about 30 ps. Fed straight into the select gates on vq, the rising edge of `en` coupled through the gate-drain capacitance of the select NAND and inverter. In an early version of the block testbench (tt, 1.2 V, select gates with l = 0.5u) `en_n` and `sel_hi_n` reached 1.25 V with vq at 1.12 V, 0.13 V above the rail that should bound them. Adding an RC filter but keeping the long channels still left 43 mV, because the weak 0.5u devices restore the node slowly while the channel capacitance of the input device is large.

## Cause

A full-VDD edge, faster than the driver's own stages, landing on small static nodes that are held by weak devices.

## Fix

Both inputs pass through about 80 kohm of rhigh into a 2u x 1u gate capacitor (an RC of about 2 ns), and the select gates use l = 0.13u. The kick on the select nodes fell to about 20 mV at tt, 1.2 V. The enable delay of a few ns does not matter next to the cascode bias settling time.
