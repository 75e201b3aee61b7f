# High cascode gate started from vss after a low-range burst

## What failed

pa_ctrl loads range_hi one 20 ns clock before it raises en, while tb_cbias_start gave the cascode bias 100 ns of range setup from a disabled start. Run with range_hi loaded 20 ns before en after a low-range burst, at ss on the extracted core, the high cascode gate settled in 245 ns against the 200 ns of cbias_startup.

## Cause

The range gating pulled cg_hi to vss whenever range_hi was low, with en high or low. After a low-range burst the 15.4 pF bank sat at 0 V through the time with en low, and when the high range was loaded it had to charge through the pass device from a lift that the doubler was only starting to pump.

## Fix

- cg_hi is pulled to vss only while en is high in the low range (a NOR of range_hi and the inverted en drives the pass device and the pull-down). With en low it stays on the lift, so the precharge brings both banks to VDD in the time between bursts.
- The range setup time is one parameter of pa_ctrl (RANGE_SETUP), and benches/sequence.sp, generated from it and the flow's clock, gives every bench the same sequence. tb_cbias_start now starts from a low-range burst, keeps en low for the shortest time that pa_ctrl allows (3 clocks) and loads the high range one clock before en.
- tb_cbias_precharge holds the precharge itself: disabled in the low range after a low-range burst, both gates must be back at VDD after the shortest time with en low (row cbias_precharge).

With the fix, tb_cbias_start on the extracted core settles in 166 ns at ss, 67 ns at tt and 24 ns at ff, with a lift of 498, 305 and 123 mV.
