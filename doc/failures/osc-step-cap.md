# Oscillator bench: a 20 ns step cap moves the fast range at the fast corner

## What was seen

The oscillator bench ran with `.tran 2n 45u`, whose implicit step cap is
2 ns, and took about 200 to 250 s of CPU a corner. With an explicit cap of
20 ns, as the command benches use in the fast range, the untrimmed fast
frequency at the fast corner moved from 1.48585 to 1.48546 MHz (-0.026%),
past the 0.02% that a setting may move a period. At tt and slow it moved
-0.018% and -0.010%.

## Cause

The fast corner has the shortest period (673 ns), so a 20 ns step is the
largest share of a ramp there. The truncation-error control at reltol 1e-4
does not by itself hold the crossing to 0.02% at that step.

## Fix

The cap is 10 ns. Against the 2 ns run every figure moves by at most
0.009% at every corner, and the CPU time is that of the 20 ns cap (126 to
180 s a corner). A 5 ns cap came closer at the fast corner (+0.001%) but
cost 10% more, and 10 ns is already within. The runs are listed on the
Simulation settings page.
