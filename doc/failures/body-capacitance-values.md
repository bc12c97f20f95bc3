# R2 body capacitance: values signoff could not read

## What was seen

With the extracted timing cell and its added body capacitance given to
signoff as `extracted`, every bench stopped with "cannot read the value in
'cbody_X7_a ... {3.92714e-14*sw_fox_poly_cap}'".

## Cause

`circuits/body_capacitance.py` wrote each value as an expression, so that it
follows the kit's capacitor corner. signoff reads the capacitances of an
extracted netlist to compare them with Magic's, and needs plain numbers.

## Fix

The value is now a plain number and the corner enters through ngspice's
capacitor scale factor (`scale={sw_fox_poly_cap}`), which gives the same
capacitance at every corner. The area and edge values are unchanged.
