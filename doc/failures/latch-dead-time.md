# Latch: dead time too short

## What was seen

With a 0.42/1 um pull-up in the inverters that sense each phase (`clear_a`,
`clear_b`), the latch testbench printed a dead time of 0.38 ns at tt, against
the 1 ns aimed for.

## Cause

The sense inverter only drives one NAND3 input (about 6 fF), so even a weak
pull-up charges it in a few hundred picoseconds, and the NAND3 and output
stage add little.

## Fix

The pull-up was lengthened to 0.42/3 um. The dead time is now 0.95 ns at tt,
1.54 ns at slow and 0.66 ns at fast, measured from one phase falling through
10% of vdd to the other rising through 10%.
