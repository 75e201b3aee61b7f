# Doubler of hv devices did not start at ss

## What failed

A cross-coupled doubler built from sg13_hv devices stayed stuck at ss, 1.08 V, -40 C. Its flying nodes settled near 0.4 V and the lift never left VDD.

## Cause

With a swing of about 1 V and hv thresholds near 0.8 V when cold, the cross-coupled pair never turned on.

## Fix

The doubler uses sg13_lv devices. None of them sees more than the rail across drain and source, and the gating devices on the lifted node stay sg13_hv.
