# Simulation: CI far above its 30-minute aim

## What was seen

The whole CI run takes 75 to 95 minutes, nearly all of it in the trim
bench's stepped transients (45 to 60 minutes a corner when the three corners
share the machine). Every run of the whole oscillator takes about three times
the time points per switching event of the same circuit with its trim words
tied.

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

The extra time points come with the dac_bridge outputs, not with the logic's
clock input: every event of the oscillator costs about 440 time points with
the bridges in place and about 150 to 220 without them. Why the variant with
tied words neither settles nor agrees with the one held by the bridges was
not found; its count of time points is only a rough guide. Tighter abstol and
vntol, or trtol = 1, did not bring reltol 1e-3 back to the right period.

## Fix

Not made yet. The benches keep gear and reltol 1e-4 (see the notes on
trapezoidal ringing in the latch and on the period error at reltol 1e-3).
reltol 3e-4 would save about a third of the time at 0.02% of period, and the
bridge cost needs another way for the logic's words to reach the switch
buffers. Both stay for the next change of the benches.
