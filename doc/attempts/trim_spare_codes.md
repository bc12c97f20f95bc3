# trim_spare_fast and trim_spare_slow: attempts

These rows of the project ask for at least one code between each range's
best code at 27 C and 1.8 V and the nearer end of the code range (0 to 31),
at every corner, so that layout and mismatch have a code in hand. The best
code's position at a corner follows from the frequency at codes 0, 17 and 31
(refit bench of `benches/design.toml`, lectro.refit), read off in log
frequency.

## Attempt 1: steps of 1.46%, code 17 re-centred, linear half-period model

After the plates moved to `vss` and R2's body capacitance was added, the
units were refitted with the straight line P = A*C + B through codes 0, 17
and 31 at tt, steps of 1.46%, and code 17 placed 1.7 steps (fast range) and
1.4 steps (slow range) slow of target. Refit runs `build/runs/refit2_tt` and
`refit2_slow` (commit d121073):

| corner | fast range, code on target | slow range, code on target |
|---|---|---|
| tt | 18.75 | 18.41 |
| slow | 31.61 | 30.57 |

The fast range's steps came out at 1.47% below code 17 and 1.53% above it,
over the 1.5% limit: its half period is not linear in C, because the part
that does not scale with the array (sense node, R2's body, delay) is 43% of
it. At the slow corner the fast range would have needed code 31.6, out of
reach.

## Attempt 2: parabolic half-period model, steps of 1.48%, re-centred

The generator now takes the half period at tt as the parabola through the
three runs of attempt 1, with steps of 1.48% and code 17 placed 0.87 steps
(fast) and 1.14 steps (slow) slow of target. Refit runs
`build/runs/refit3_tt`, `refit3_slow` and `refit3_fast` (commit after
d121073, "Timing generator: half period as a parabola through three runs"):

| corner | fast range, code on target | slow range, code on target |
|---|---|---|
| tt | 17.89 | 18.14 |
| slow | 31.18 | 30.15 |
| fast | -0.05 | 0.77 |

The fast range's steps are now 1.479% and 1.481% on either side of code 17
at tt. The slow range keeps one code to spare at each end. The fast range
spans 31.2 codes between its corners (the fast corner runs 56.6% faster
than the slow one at code 17, where the slow range runs 53.9% faster), so
its best codes are 0 and 31 with none to spare, though both corners are
still reached within 0.3%.

Where the difference between the ranges comes from: the comparator and latch
delay is about 5% of the fast half period and scales with the transistor
corner on top of the RC corner, while in the slow range it is eight times
diluted. At the corners the fast range's steps also shrink to about 1.45%,
so covering its spread with a code in hand at each end would take steps of
about 1.54% at tt, over the 1.5% limit.

## Attempt 3: refitted on the extracted timing cell

Once the timing cell was drawn, Magic's extraction added about 0.44 pF of
wiring on each capacitor top and some on every unit, and code 17 fell from
1184 to 1063 kHz in the fast range (refit run `build/runs/refit4_tt`, commit
f9281f5). The wiring capacitance does not move with the kit's capacitor
corner, so the spread between the corners shrank. The units were refitted
twice from refit runs on the extracted cell, with steps of 1.47% and then
1.48%, and code 17 was centred from the corners' best codes. Refit runs
`build/runs/refit6_*` (commit "Timing units: second refit on the extracted
cell, 1.48% steps, code 17 centred between the corners"):

| corner | fast range, code on target | slow range, code on target |
|---|---|---|
| tt | 17.78 | 18.08 |
| slow | 30.34 | 29.65 |
| fast | 0.87 | 1.27 |

Every best code is 1 or 30, so one code is left at each end in both ranges,
though the fast range keeps only 0.16 code of margin at the slow corner.
The fast range's centre was then moved 0.1 step faster to even out its two
margins. The fast range's steps at tt are 1.476% below code 17 and 1.479%
above it. The figures that count are the trim bench's at every corner in
the sign-off run.

## Attempt 4: cubic model, centred from trim runs at all corners

With the 960 um range segment and the drawn comparator in the oscillator,
the units were sized from the least-squares cubic through runs at codes 0,
8, 17, 24 and 31 (refit run `build/runs/refit9_tt`) and centred from the
best codes of trim runs at the three corners (`build/runs/trim10_*`). The
fast corner now runs about 27% fast and the slow corner 15% slow, a
narrower spread than before, because the longer range segment makes a
larger share of the half period independent of the kit's R and C corners.
Trim runs `build/runs/trim11_*` (commit a38f7ba):

| corner | fast range: best code, codes to spare | slow range: best code, codes to spare |
|---|---|---|
| tt | 19, 12 | 19, 12 |
| slow | 30, 1 | 30, 1 |
| fast | 1, 1 | 1, 1 |

Result: met at every corner, by one code. The steps at the slow corner are
smaller than at tt, so the slow corner's best code leans toward 31; the
figures that count are the trim bench's in the sign-off run.
