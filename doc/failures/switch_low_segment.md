# Low range too weak and spread over corners

## What failed

- With about 55 ohm of rppd in the low segment the low range gave -7.8 dBm at tt, a step of about 17 dB.
- With the low cascode gate at VDD the step spread from 6 to 21 dB over corners.

## Cause

The low hv cascode at VDD gate barely conducts at ss, and in series with 55 ohm it left too little current.

## Fix

The low cascode gate is lifted like the high one, and the rppd is about 34 ohm. The step is 8.3 to 8.8 dB over the three corners in the sign-off run on the schematic.
