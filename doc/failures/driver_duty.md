# Driver duty cycle off by up to 11 points

## What failed

With a 1u `in` PMOS in the gating NAND and the heavy NAND output node, g_hi was high for 56.3% of the period at tt, 53.8% at ff and 61.3% at ss, -40 C, with a 50% input (early version of the block testbench). The limit is 45% to 55%.

## Cause

The NAND output rose through one 1u PMOS and fell through two stacked 2u NMOS, which are about twice as strong. The slow rise delayed every falling edge at g_hi, while the rising edges came through on time. The chain's P/N ratio of 2 added a little of the same skew.

## Fix

The `in` PMOS is 2.2u, so that it matches the NMOS stack, and every inverter has a P/N ratio of 2.3. The block testbench now gives 50.2% to 51.0% at g_hi over the three corners.
