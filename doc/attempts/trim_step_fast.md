# trim_step_fast: attempts

The row holds the fast range's largest step between adjacent codes to at
most 1.5% at every corner. The spans from the reset code, 17 codes down and
14 up, must reach 20% at every corner in the same range, so the steps must
also stay large enough where they are smallest. The units are sized for one
step at tt, and the step at the other corners follows from how much of the
half period does not scale with the array (sense node, R2's body
capacitance, delays), which differs from corner to corner.

## Attempt 1: steps of 1.48%, parabolic half-period model

Units sized for 1.48% steps from a parabola through three runs on the drawn
timing cell, with the comparator's schematic. Trim bench of the CI run of
commit 9ac1764: largest step 1.497% at tt, 1.439% at slow and 1.513% at
fast. The steps at tt ran from 1.464% in the middle of the code range to
1.497% at its ends, because the parabola missed the half period between its
three points.

## Attempt 2: cubic model on five runs, steps of 1.46%

With the 960 um range segment and the drawn comparator in the oscillator,
the units were sized from the least-squares cubic through runs at codes 0,
8, 17, 24 and 31 (refit run `build/runs/refit9_tt`). The steps at tt came
out flat, 1.446% to 1.472% (mean 1.458%), but the corners moved apart:
`signoff sim signoff/lectro.toml trim --corner C`, runs
`build/runs/trim10_tt`, `trim10_slow` and `trim10_fast` (commit ccdf348):

| corner | mean step | largest step | span down, up |
|---|---|---|---|
| tt | 1.458% | 1.472% | 21.82%, 22.47% |
| slow | 1.314% | 1.348% | **19.94%, 19.99%** |
| fast | 1.491% | **1.504%** | 22.23%, 23.04% |

The fast range's steps are 10% smaller at the slow corner and 2% larger at
the fast corner than at tt. Both locked rows cannot hold together with one
step: the fast corner needs a mean step at tt of at most 1.454% (its largest
step is 0.9% above its mean), and the slow corner's spans need at least
1.463%. The two corners' steps differ by a factor of 1.135, against the
1.136 between the span's smallest mean step (1.321% for 17 codes) and the
largest step allowed, which leaves nothing for the alternation of about
0.5% between neighbouring units. That alternation follows the wiring on the
units' plates in the drawn cell, 7.3 to 12.9 fF a unit in Magic's
extraction, which differs between the words that go to the two trim blocks.

## Attempt 3: steps of 1.475%

The step was raised to 1.475%, so that the spans hold at the slow corner,
and the trim_step_fast row is left to miss at the fast corner by about
0.02 points. The figures are those of the trim bench in the sign-off run.

Result: not met at the fast corner. Meeting both rows needs the share of
the half period that does not scale with the array to move less between
the corners (a shorter comparator delay would do it, and so would less body
capacitance on the sense side of R2), or units corrected for their plate
wiring from the extraction, which would remove the alternation but not the
spread between corners.
