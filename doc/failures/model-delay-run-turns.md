# Model bench: a comparator that the other side overtakes does not fire

## What was seen

With turns that ended 15% and 5 ns after the reference run's delay (attempt 6
in the record of model_agreement attempts), the delay runs of the slow range
at 85 C and of the fast range at code 0 stopped with no swap of the phases
(model bench runs `build/runs/model6` to `model8`). Neither comparator's
output had fallen, although each sense node had passed vref by several mV.

## Cause

The model's crossing had been computed with vref at rest, while vref in the
run stood about 1 mV higher, so the real crossing came 20 ns later in the
slow range. The other sense node then started its turn before the comparator
fired, and its jump at the start lifted vref by more than the overdrive left,
so the comparator did not fire at all.

## Fix

Each turn lasts until 100 ns past the model's crossing, longer than any
delay seen, and a run whose comparator still does not fire is made again
with turns of 150 ns. In the fast range the vref that the comparator meets
depends on the turn length, so the model takes vref at rest there.
