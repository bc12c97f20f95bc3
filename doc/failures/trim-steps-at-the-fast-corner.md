# Trim steps over 1.5% at the fast corner

## What was seen

In the CI run of commit 9ac1764 the fast range's largest step was 1.497%
at tt, 1.439% at slow and 1.513% at fast, against at most 1.5%, and its best
code at the fast corner was 0, with no code to spare. After the range
segment grew to 960 um and the drawn comparator went into the oscillator,
the trim runs `build/runs/trim10_*` with steps of 1.46% gave 1.504% at the
fast corner and spans of 19.94% and 19.99% at the slow corner, against at
least 20%.

## Cause

Two things. First, the units were sized from a parabola through three runs
at tt, which missed the half period in between by up to 0.37 ns, so the
steps at tt ran 0.02 points larger at both ends of the code range. Second,
the share of the half period that does not scale with the array (sense
node, R2's body capacitance, delays) differs between the corners, so the
same units give steps 10% smaller at the slow corner and 2% larger at the
fast corner than at tt. With one step for all corners, the largest step at
the fast corner and the spans at the slow corner cannot both hold (record of
trim_step_fast attempts).

## Fix

The first is fixed: the units are sized from the least-squares cubic
through five runs, and the steps at tt now stay within 0.014 points of their
mean. The second is not. The step is 1.475%, so that the spans hold at the
slow corner, and trim_step_fast stands in the pending list at the fast
corner.
