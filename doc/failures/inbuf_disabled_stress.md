# Input buffer: drain-source voltage when disabled with a carrier

With en low the first draft let the bias resistor pull the gate to the rail. A carrier then swings the gate 0.6 V above the rail, and n1 pumps the floating foot node to 1.29 V at a 1.2 V supply, beyond 1.32 V at the top supply.

We now open the bias loop with a pass gate when disabled and park the gate side at vss, so the swing stays around vss. The foot and tap nodes still see some of the carrier.

This is still unmet. Disabled with a carrier at 1.32 V the worst lv drain-source voltage is 1.328 V at tt, 1.340 V at ss and 1.332 V at ff. The cause is that a disabled buffer draws no current, so the quiet rail sits at the full supply and every off device sees 1.32 V before any coupling or ground bounce. A standing current when disabled would restore the drop, but it conflicts with the requirement of no static current with en low, so the choice is left open.
