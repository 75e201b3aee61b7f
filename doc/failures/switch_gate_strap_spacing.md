# Switch gate straps too close to the substrate rings

## What failed

The metal1 gate strap of every switch unit (26 hv, 13 lv) ended 0.20 um from the metal1 of its row's substrate ring. Both are wider than 0.3 um and run side by side over the whole unit, so the kit's rule M1.e asks for 0.22 um: 39 breaks, at y = 49.9 and 38.1 um in the hv row and 18.8 and 25.6 um in the lv row.

## Cause

The strap was drawn to reach 0.80 um past the diffusion edge, and the ring starts 1.0 um past it, so only M1.b (0.18 um) was met. The sign-off's KLayout DRC run reported no violation: the kit deck's M1.e is a separation check between metal1 and its own wide part, and the KLayout here returns no pairs for it. A space check on metal1 alone, with each pair kept where one of its edges belongs to a line wider than 0.3 um, found the 39.

## Fix

The strap's metal1 ends 0.76 um past the diffusion edge: 0.24 um from the ring and 0.06 um past the via1 strip (V1.c1: 0.05 um). That space check finds no pair in any of the four drawn blocks, the sign-off's DRC and LVS pass, and the rendered switch is unchanged at 1000 pixels.
