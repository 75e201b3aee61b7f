# Ramp block: pull-up mirror forty times too weak

The first ramp block mirrored its reference into the top gate's pull-up with one 40 um wide lv pmos against an 8 um diode, both single fingers. In a first run of the block's bench at tt the pull-up gave 0.39 uA instead of about 9 uA, and gate_top rose by only 16 mV/us after ramp fell, so the carrier never ramped down within t_ramp_down.

The kit's lv pmos model raises the threshold of a wide single finger. In a DC run at tt (0.4 V of gate, 0.5 V of drain, 1 um length) a 2 to 10 um finger read 0.352 to 0.353 V, a 20 um finger 0.373 V and a 40 um finger 0.505 V. The sink's nmos mirror, also built from unequal single fingers, gave 24 uA against the 9 uA that its ratio asks for.

The mirrors are now built from equal 2 um fingers of 6 um length (ratio by finger count), apart from the 0.5 um keeper, and the header from 10 um fingers. In weak inversion the mirror ratio also moves with the drain voltage, so the length went from 1 um to 6 um. Over the three corners the top gate's sink now runs at 3.39 to 3.87 times the reference, where 2 um gave 3.36 to 4.27.
