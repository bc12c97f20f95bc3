# CI past its two-hour limit

## What was seen

The CI run of commit 249e46c did not finish within the 7200 s that a CI run
is given, so it printed no result. The rehearsal before it, on commit
8883a0a, had taken 123 minutes to the end of the oscillator's rows. There the
trim bench at the fast corner took 71 minutes and the drift bench at the fast
corner 76 minutes of wall time, and the last rows (the range bench) started
93 minutes in.

## Cause

The auto-zeroed comparator switches at every phase edge, and a fast period
of the whole oscillator now takes about 1030 time points, nearly all of them
within 5 ns of the two phase edges (a 4.5 us deck of the oscillator bench at
tt, commit 249e46c). The trim and drift benches were built for the cheaper
comparator. Each code of a stepped trim run was written at a fixed time and
given 2.6 nominal periods, enough for two whole periods at the slow corner,
and each single-code run had a fixed length of 3.7 nominal periods, sized
for the slow corner as well. At tt and fast much of that was simulated and
thrown away. The misfire at -20 C (its own failure note) made some drift
runs cost three times as much.

## Fix

The trim bench writes each code at a clk edge from an XSPICE state machine
in the bench and measures the period after it, one and a half periods a
code, and every whole-oscillator run of the command benches stops once its
last period is measured. The comparison against the old benches is on the
simulation settings page. What the next CI run took is in the README.
