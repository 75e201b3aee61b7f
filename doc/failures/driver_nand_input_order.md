# Driver NAND with in on the bottom transistor

## What failed

The first gating NAND of each chain had the select signal on the top NMOS and `in` on the bottom one. With the segment off (select low), the node between the two NMOS floated, and every falling edge of `in` pulled it below vss through the bottom device's gate-drain capacitance. In an early version of the block testbench (tt, 1.2 V) the stack node reached -0.24 V while the NAND output sat at vq (1.12 V), so the top NMOS saw about 1.36 V, above the 1.32 V limit at only the typical supply.

## Cause

A floating stack node under a device whose gate swings rail to rail at 434 MHz. Nothing holds the node while the segment is off.

## Fix

`in` drives the top NMOS and the select signal the bottom one. With the segment off the stack node still floats, but it sits between vss and vq minus a threshold, and the kick from `in` moves it towards the middle. The final driver keeps this order in both NANDs.
