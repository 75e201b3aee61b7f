# Input buffer: duty cycle lost to the rest offset

With the divider ratio at 0.5 the rest margin was ample (232 mV at ss, 1.08 V, -40 C), but the output duty cycle at tt fell to 41%.

The bias loop averages stage1 under the carrier through the same divider, so the offset that holds the rest level up also pulls the gate's mean below the switching point. A low second trip point costs more duty because stage1 must fall further before out rises.

We cut the divider ratio to about 0.2 (rppd of 300 um against 8 um of rhigh), gave the first inverter a 0.2 um channel for gain, and widened the second inverter at the same ratio (4 um and 48 um) for faster edges. The tt duty is now 45.1% with 158 mV of rest margin. A 54 fF cmim on out was also tried against the Miller overshoot and dropped the duty to 43.2%, so it was not kept.
