# Trim steps over 1.5% at the fast corner

## What was seen

In the CI run of commit 9ac1764 the fast range's largest step was 1.497%
at tt, 1.439% at slow and 1.513% at fast, against at most 1.5%, and its best
code at the fast corner was 0, with no code to spare. The refit runs had
shown the fast corner's steps at about 1.435% on average (runs
`build/runs/refit6_fast` and `refit7_fast`), so the spread of the steps
about their mean, about 0.08 points there, is what crossed the limit.

## Cause

The units are sized from the half period at tt, taken as a parabola
through three runs. At the fast corner the part of the half period that does
not scale with the array (sense node, R2's body, comparator delay) takes
another share, so the curve bends differently and equal steps at tt are not
equal there. The step of 1.48% left only 0.02 points of room at tt.

## Fix

Not made. The units need sizing that keeps their ratios at the corners, or
a step that leaves room for the spread while the corners' spread of best
codes is still covered. The rows stand in the pending list.
