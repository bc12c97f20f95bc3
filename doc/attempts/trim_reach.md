# trim_reach_fast and trim_reach_slow: attempts

The rows ask that at each process corner, at 27 C and 1.8 V, some code puts
each range within 1% of its target.

## Attempt 1: code 17 centred on target at tt

The trim units were sized so that code 17 gives 1.2 MHz and 150 kHz at tt
(the osc bench of the CI run of commit f0b5f74 gives 1.2005 MHz and
149.8 kHz), with 17 steps of 1.41% below and 14 above. The drift bench's trim
search of the same run shows what happens at the corners: at ss the fast
range needs code 28 and the slow range code 29, while at ff the lowest code,
0, still leaves the fast range at 813.9 ns (1.2287 MHz, 2.4% high) and the
slow range at 6551.5 ns (152.6 kHz, 1.7% high). The ff process with low
resistors and capacitors speeds the oscillator up by more than the 21% that
the code range reaches below code 17.

The review of the design as built (R-1 in the design review) predicted this
and suggests centring code 17 a few percent slow at tt and sizing the units
with the MIM edge term. That is the next attempt. Centring slower leaves less
room at ss, where the slow range already needs code 29 of 31, so the span
itself may have to grow while every step stays under 1.5%.

## Attempt 2: code 17 centred slow at tt

From the figures of attempt 1, the best codes spread from about -1.7 (ff)
to 28 (ss) in the fast range and from about -1.2 to 29 in the slow range:
29.7 and 30.2 codes of the 31 steps there are. The generator
(`circuits/timing_units.py`) now sizes both banks so that code 17 sits
2.35 steps (fast range) and 1.6 steps (slow range) slow of target at tt,
which puts the middle of each pair at code 15.5. Nothing else in the
network changed; the step ratio is still 1.41% a code.

The drift bench's trim search, run alone at each corner on the commit
"Trim bench: read the logic shim's time-reversal line, centre code 17 slow at
tt" (`signoff sim signoff/lectro.toml drift --corner C`), gives at 27 C,
1.8 V:

| corner | fast range | slow range |
|---|---|---|
| fast (ff) | code 0: -0.93%, code 1: +0.43% (best) | code 0: -0.51% (best) |
| slow (ss) | code 30: -0.15% (best), code 31: +1.28% | code 30: -0.23% (best), code 31: +1.19% |

Both ranges now reach within 1% at both process corners, with one code to
spare at ss and none below code 0 at ff in the slow range (code 0 is 0.51%
low there, so the row holds with 0.49% to spare).

The trim bench, run alone at each corner on the same commit
(`signoff sim signoff/lectro.toml trim --corner C`), then met every trim row:

| figure | tt | slow | fast |
|---|---|---|---|
| fast range: best error | 0.47% | 0.15% | 0.43% |
| fast range: span down, up | 21.0%, 21.9% | 20.8%, 21.7% | 20.9%, 21.6% |
| fast range: largest step | 1.44% | 1.43% | 1.42% |
| slow range: best error | 0.42% | 0.23% | 0.51% |
| slow range: span down, up | 21.2%, 21.7% | 21.3%, 21.8% | 21.1%, 21.4% |
| slow range: largest step | 1.41% | 1.42% | 1.40% |

At tt the reset code now gives 1.161 MHz and 146.5 kHz, inside the untrimmed
rows (1.08 to 1.32 MHz, 135 to 165 kHz). The drift bench at the two process
corners, run the same way, gave 1.32% and 0.86% at slow and 1.32% and 0.70%
at fast (fast and slow range), inside 1.5% and 1.0%. The rows are met, so
they left the pending list.
