# Input buffer: rest margin from a width ratio alone

The first sizing set the second inverter's trip point low by width ratio only (p2 to n2 about 1 to 6, first inverter balanced). At ss, 1.08 V and -40 C the rest level of stage1 sat only 72 mV above the second trip point, against the 150 mV we hold for mismatch.

At that corner both inverters rest in weak inversion, where a width ratio moves a trip point by only about nkT/2q for each factor of e. Ratios of 12 and longer p2 channels still left the second trip point above 0.41 V.

We now hold the gate below stage1 with a divider, rhigh from stage1 to the gate and rppd from the gate to vss. The rest level of stage1 is then a fixed fraction above the first trip point at every corner, and the rhigh to rppd ratio grows when cold. The rest margin is 158 mV at tt, 216 mV at ss and 183 mV at ff.
