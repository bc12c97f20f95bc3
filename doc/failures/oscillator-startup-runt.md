# Oscillator: extra clk edge after enable

## What was seen

The first whole-oscillator run at tt (osc bench, both ranges at the reset
code) gave 1.498 MHz in the fast range. Runs of the same deck with other
longest time steps gave 1.15 to 1.64 MHz. The clk edges showed why: phase A
started at enable (301.8 ns), then clk fell and rose again near 520 ns, and
only after that did the period settle at 811 ns (1.233 MHz). The measure
took its second and fourth rising edges after enable, so it counted the
extra edge in some runs and not in others.

## Cause

While the bias starts (about 0.3 us), the comparators' second stages float
and their outputs can sit low, so the latch sees set_n and reset_n asserted
together just after enable.

## Fix

The benches now take their periods after the start-up cycles (osc from the
third rising edge on, the command benches drop two periods after enable). The
comparator gets a pull device that holds its output high while no bias
current flows, so that the first half period after enable is whole.
