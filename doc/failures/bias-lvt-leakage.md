# Bias power-down devices leaking at the fast corner

## What was seen

With `en` low the bias drew 127 nA at the fast corner (ff, 1.98 V, 85 C), against 0.01 nA
at the slow corner. With `en` high its output current at the fast corner read 1.7 uA, below
the 2.0 uA at tt, where the higher mobility and lower resistance of that corner should give
more.

## Cause

The enable pfets were lvt of 0.42/0.35 um. Each one that sits off across the full supply
leaks over 0.1 uA at ff and 85 C. While disabled, the start-up enable pfet leaked into the
start-up branch. While running, the power-down pfet on the pmos gate line leaked into the
diode node and took part of the current from the mirror.

## Fix

Every pfet that only switches, and sits off across the supply in one state, is now a
standard-threshold pfet_01v8 of 0.35 um length. Its 1.05 V threshold still switches fully
at 1.62 V because the gate swings rail to rail. The current with `en` low is now 0.6 nA at
the fast corner, and the output current there is 2.6 uA.
