# Driver first stage kicked past the quiet rail by in

## What failed

The first cut drove the gating NANDs (1u to 2u devices) straight from `in` into light first inverters (1u/2u to 3u/6u). The testbench's buffer stand-in gives edges of a few tens of ps, and the Miller kick through the NAND's `in` devices pushed the NAND outputs about 0.1 V past the rail. In an early version of the block testbench the low NAND output reached 1.22 V with vq idle at 1.12 V (tt, 1.2 V), and 1.33 V with vq idle at 1.23 V (ff, 1.32 V). The kick appears even with the segment off, because the output is then held high only by the select PMOS.

## Cause

The ratio of the NAND's `in` gate-drain capacitance to the total capacitance of its output node was about 6%, and the node was restored slowly by one small device.

## Fix

- A gate capacitor (lv NMOS, l = 1u) on each NAND output, and a 4u/9.2u first inverter in the high chain.
- A 2 kohm rppd in series with `in`, which slows the buffer's edge inside the driver.
- A 2u select PMOS to hold the output when the segment is off.

The worst kick in the final driver is about 45 mV, at hi_2 at ss, -40 C, 1.32 V, and the rail resistor is sized for it.
