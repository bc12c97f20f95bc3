# Simulation: reltol 3e-4 moves start-up figures and the clock's swing

## What was seen

reltol 3e-4 in place of 1e-4 (gear, the benches' own step caps) was run on
the plain decks but offset and pulse at the three corners, and on the trim
bench at tt (runs old, r3 and r3c10 of the Simulation settings page). It
moved the figures of the benches that measure soon after enable by far more
than 0.02% of the period:

| bench | corner | figure | 1e-4 | 3e-4 |
|---|---|---|---|---|
| current | tt | idd_ua | 28.576 uA | 28.401 uA |
| bias | tt | settle_us | 0.3153 us | 0.2756 us |
| startup | fast | bias_us | 0.2532 us | 0.2467 us |
| osc | slow | f_fast_mhz | 0.983225 MHz | 0.983436 MHz (+0.021%) |
| osc | tt | swing_pct | 104.014 | 103.919 |

With the oscillator bench's former 20 ns step cap, reltol 3e-4 even moved
the fast frequency at tt by +1.4% (1.1612 to 1.1773 MHz), which the 10 ns
cap brings back to +0.017%.

## Cause

The figures that moved are shaped by short events after enable: the bias
and threshold start-up, the first cycles that the current is averaged
over, and the clock's overshoot into 50 fF. A looser tolerance takes
longer steps through them. On the trim bench, whose periods are measured
after start-up, reltol 3e-4 failed worse: the fast range's codes came out
out of order, with a largest step of 8.27% against 1.44%. We have not
traced that failure further.

## Fix

reltol stays at 1e-4 everywhere. The comparison is on the Simulation
settings page.
