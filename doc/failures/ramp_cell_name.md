# Stress lists broken once the ramp block was drawn

## What failed
With the ramp block drawn and extracted, every whole-amplifier bench that reads the stress lists stopped with "vector xdut.xinbuf_stage1 is not available". The decks name inner nets as xdut.xinbuf.stage1, and the runs had them as xdut.xinbuf_stage1.

## Cause
When a cell is extracted, signoff rewrites the deck's names below each instance of that cell (x1.x2.n becomes x1.x2_n, as in the flat extracted netlist). It finds the instances as lines that start with x and hold the cell's name as a word anywhere after the first one. The block was named ramp, the same as the macro's ramp pin, so the macro's own instance line (xdut ... ramp ...) was taken for an instance of the block and every name under xdut was rewritten.

## Fix
The block's cell is feed_ramp (circuits/feed_ramp.sp, layout/feed_ramp.tcl). No net on an instance line may carry the name of a drawn cell.
