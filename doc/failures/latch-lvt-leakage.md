# Latch: leakage of low-threshold PMOS at the fast corner

## What was seen

The first cut of the latch used pfet_01v8_lvt for every pull-up. The latch
testbench printed 7.6 uA of supply current with `en` low at the fast corner
(ff, 1.98 V, 85 C), against a budget of 2 uA for the latch, drivers and logic.
An operating point with the device currents listed put 2 uA in the 10 um clk
driver and about 0.4 uA per um in every other off lvt PMOS.

## Cause

The lvt PMOS leaks a few hundred nA per um of width when hot in the ff models.
Its lower threshold is not needed in the latch, because every gate sees full
rail-to-rail inputs, so pfet_01v8 has 1.62 V of gate drive even at the slow
corner.

## Fix

Every logic and driver pull-up is pfet_01v8 at 0.15 um. Only the long
devices that set the dead time and the hold time stay lvt. The off current at
the fast corner fell to 1.2 uA, which includes the testbench's load
inverters, and to 4 nA at tt. Dead time at tt went from 1.19 ns to 0.95 ns
with the faster NAND3 pull-ups.
