# Single-code runs too short at the slow corner

## What was seen

The refit bench stopped at the slow corner with "3 rising edges between
3e-07 s and 3.323e-06 s, and 4 are needed" (`signoff sim
benches/design.toml refit --corner slow`, runs `build/runs/refit8_slow` and
`refit9_slow`). The fast range at code 31 had run for 3.06 us after enable,
and its clk edges came at 0.30, 1.72 and 2.55 us. The next one was due at
3.37 us, 10 ns after the run ended.

## Cause

A single-code run lasts 3.4 nominal periods of its code, times a margin of
1.3 for the slow corner. At the slow corner vref settles for about 1.4 us
after enable before the first full edge, nearly two fast-range periods, and
the drawn comparator's fast drop detector, whose 4/8 um tap loads the bias
line, holds the comparators a little longer while the bias starts. The drift
bench's runs at the slow corner's best code had the same few tens of
nanoseconds to spare.

## Fix

Fast-range single runs last 3.7 nominal periods (`RUN_PERIODS` in
`lectro/oscillator.py`), slow-range runs 3.4 as before. The measured period
is still the first whole one after the two dropped, so no figure moves; the
runs only go on a little longer. The refit at the slow corner then ran
(`build/runs/refit9b_slow`).
