# Period model: the sense node's capacitance grows near the threshold

## What was seen

The first model took the sense node's capacitance (Cp) as one value, the
charge that a ramp puts into it up to the threshold divided by the threshold.
At tt it gave a fast range 2.2 to 2.4% above the whole oscillator and a slow
range 0.9 to 1.0% above it (model bench run `build/runs/model1`). With the
phases from sources and the blocks as in the oscillator, the transistors took
380.0 ns to charge the fast sense node to vref, against the model's 374.7 ns.
Their sense node rose faster than the model's at first and more slowly near
the threshold.

## Cause

The input pair's capacitance is not constant. From the ramp's current it is
about 45 fF while the sense node is well below vref and about 95 fF at vref,
where the pair starts to steer its tail current and the first stage's gain
multiplies its drain capacitance. One average value puts too much capacitance
early in the rise and too little where the crossing is decided.

## Fix

The model bench reads the ramp's charge at 50, 75, 90 and 100% of the
threshold, and the model gives Cp one incremental value for each stretch of
the rise, solving the network stretch by stretch. The fast range's charge
time then came within 1.7 ns (record of model_agreement attempts, attempt 3).
