# Driver low chain edges and kicks

## What failed

Two low-range chains were tried before the final one.

- The high chain's NAND (2.2u PMOS, 2u NMOS) into one 5u/11.5u inverter, with a 2u gate capacitor on the NAND output. g_lo rose in 96 ps at tt, 1.2 V, too close to the 100 ps limit. Widening the inverter to 6.5u did not help, because the slow NAND output set the edge.
- The same NAND into three inverters (1u, 2u, 6u) with a 3u gate capacitor. g_lo rose in 63 ps at tt, but the light NAND output and the fast second stage kicked 45 mV to 65 mV past the rail, and the worst lv device saw 1.31 V at ss, -40 C, 1.32 V.

## Cause

One inverter needs a fast NAND output, and a fast light node takes a large Miller kick. The three-stage chain kept the edges but left the small internal nodes exposed.

## Fix

One inverter (6u/13.8u) after a NAND of twice the width (4.4u PMOS, 4u NMOS) and a 3u gate capacitor. g_lo rises in 75 ps at tt, and the worst lv device stays under 1.29 V in the low range at 1.32 V.
