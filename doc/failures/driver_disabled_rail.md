# Quiet rail at full supply when disabled

## What failed

At 1.32 V the pump inverters saw 1.33 to 1.35 V just after en rose, and the buffer's bleed switch 1.33 V while disabled.

## Cause

Disabled, nothing flows through the rail's rppd, so the quiet rail sits at the full supply, and any bounce or kick puts an off device over 1.32 V.

## Fix

- The rail is cut by an lv pmos switch when en is low, and a 160 k and 620 k rhigh divider holds it near 0.8 VDD for 2 uA.
- About 200 ohm of rppd sits between each pump inverter and its flying cap, to keep the doubler's kick off the inverter.
