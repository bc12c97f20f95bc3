# Threshold enable buffer leaking at the fast corner

## What was seen

With `en` low the threshold block drew 37 nA at the fast corner. The divider's power-down
nfet itself leaked only 0.05 nA.

## Cause

The pfet of the second enable inverter (pfet_01v8, 0.84/0.15 um) sits off across the full
supply while `en` is low and leaks about 37 nA at ff and 85 C. The short channel raises the
leakage through drain-induced barrier lowering.

## Fix

All inverter pfets in the block (enable buffer and phase complements) use a length of
0.35 um. The current with `en` low is now 0.2 nA at the fast corner.
