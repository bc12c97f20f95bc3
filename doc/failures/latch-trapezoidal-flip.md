# Latch: phase flips from trapezoidal ringing

## What was seen

A drift-bench run at tt, -20 C and 1.98 V (fast range, code 16) gave periods
of 834.5, 813.0, 394.9 and 439.4 ns where about 834 ns was expected, and
drift_fast read 2.8%. Probing the latch showed its NAND pair jump from phase A
to phase B within one 1.2 ns time step at 892.7 ns, with set_n, reset_n and
the internal enable all steady high. At 3360 ns the same pair dipped half-way
and recovered, which sent a 1 ns runt out on clk.

## Cause

The simulator's trapezoidal integration rings on nodes with only a few fF on
them when a long time step ends at a breakpoint, and the ringing carried the
bistable pair over. 5 fF of wire load on each latch node removed the runt but
not the early flips. It is a numerical fault, not a circuit one.

## Fix

Every bench now runs with `method=gear` in the configuration's spice options.
The same run then gave 834.58, 834.35 and 834.35 ns. Gear takes about 50%
more time points.
