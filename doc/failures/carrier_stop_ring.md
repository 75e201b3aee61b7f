# Drain rings past the hv limit when the carrier stops

## What failed

tb_carrier at 1.32 V stops the carrier at four phases. After a stop the hv cascode sees 3.8 V (ss), 4.0 V (tt) and 4.8 V (ff) from drain to mid node, against 3.6 V. In the first version of the bench the fast corner also broke into a 1 GHz oscillation during one gap and drew 28.5 mA.

## Cause

The buffer's output returns to its rest level, so the switch stops in the off state. L_feed then still carries 25 to 45 mA, and nothing discharges the drain at the next turn-on, so it rings freely with the bond wires and the on-chip capacitors for several periods. A stop near the carrier's zero crossing also stretches the last on-time by about 0.3 ns, because the second inverter leaves its rest level with only 150 mV of overdrive, and L_feed gains another 10 to 15 mA.

## Fix

Not found yet. The oscillation went away with the series rppd between the pump inverters and the flying caps. A fix for the ring needs a dissipative path that is on only after a stop (for example the low segment held on and then released slowly), and the three carrier stress rows stay open until then.
