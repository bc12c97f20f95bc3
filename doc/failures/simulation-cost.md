# Simulation: CI far above its time budget

## What was seen

The whole CI run takes 75 to 95 minutes, nearly all of it in the trim
bench's stepped transients (45 to 60 minutes a corner when the three corners
share the machine). A variant of the same circuit with its trim words tied
seemed to take a third of the time points per switching event.

## Cause

A 5 us fast-range deck (`fast_stepped` of the trim bench cut short, tt, one
thread, code 0 in its first 5 us) was run in variants on the commit "Trim
reach: attempt 2 record":

| variant | accepted time points | periods after start-up |
|---|---|---|
| as in the benches: gear, reltol 1e-4, logic in d_cosim | 4345 | 1090.31 to 1090.35 ns |
| clk not connected to the logic | 4345 | same |
| logic removed, words held at code 17 by dac_bridge outputs | 5095 | 861.04 ns |
| logic removed, words tied at code 17 with 1 Ohm | 1552 | 820 to 842 ns, not settled |
| trapezoidal integration | 3007 | 1090.24 to 1090.30 ns |
| reltol 3e-4 | 2829 | 1090.16 to 1090.25 ns |
| reltol 1e-3 | 1152 | 1050 to 1068 ns |

The variant with tied words is not cheaper, it is under-resolved: its
periods (820 to 842 ns) are off by 2 to 5% and never settle. The tools
notes (section "Simulation cost of the whole oscillator") repeat the run at
equal accuracy, and there a variant without the bridges takes as many time
points as one with them. The bridges are not the cost, and the earlier
reading here, that they triple the time points, came from that variant.
What costs is the whole oscillator itself (536 MOSFETs) at reltol 1e-4,
about 1400 time points a fast period.

## Fix

The cost of every bench at each corner is on the Simulation cost page. The
trim bench runs each range as four transients, and the drift bench its
independent runs, side by side, four at a time. The oscillator bench has an
explicit 10 ns step cap. `bypass=1` is set in the oscillator, supply-current
and trim benches, where it moved no figure by more than 0.02% of the period
(Simulation settings page). reltol stays at 1e-4, because 3e-4 failed on
the trim, oscillator, current, start-up and bias benches (see the note on
reltol 3e-4).
