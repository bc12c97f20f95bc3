# model_agreement: attempts

The specification's row holds the period model to within 0.5% of the whole
oscillator's frequency across temperature at every corner. The model bench
compares them at the reset code in both ranges at -20, 27 and 85 C and 1.8 V,
and prints the largest error as `agree_pct`. Every attempt below is a run of
`signoff sim signoff/lectro.toml model --corner tt --out build/runs/modelN/tt`
on the design as committed, whose whole-oscillator frequencies did not change
between attempts (fast 1164.235, 1173.555 and 1162.665 kHz, slow 146.134,
146.588 and 145.578 kHz at -20, 27 and 85 C).

| attempt | model | fast -20, 27, 85 C | slow -20, 27, 85 C | agree_pct | run |
|---|---|---|---|---|---|
| 1 | R1 as one resistor, R2 as its strips with their body capacitance, Cp as one capacitance (the charge to the threshold over the threshold), delay from the crossing of vref to the swapped phases on the model's own waveform | +2.36, +2.23, +2.38% | +0.94, +0.97, +1.00% | 2.38% | model1 |
| 2 | R1 as its four strips with the kit's body capacitance of res_high_po, R1's inner nodes carried from one half period to the next | +2.34, +2.21, +2.36% | +0.94, +0.97, +1.00% | 2.36% | model2 (delay runs of model1) |
| 3 | Cp in four stretches (to 50, 75, 90 and 100% of the threshold), each its incremental charge over its rise | +1.64, +1.35, +1.49% | +0.86, +0.87, +0.89% | 1.64% | model3 (delay runs of model1) |
| 4 | threshold at vref as the comparator meets it in the delay runs, which first fired comparator B with a step to vdd/2 | -5.27, -5.91, -6.14% | +0.39, +0.37, +0.36% | 6.14% | model4 |
| 5 | the delay runs drive both sense nodes in turns, B, A, then B, each with the model's waveform and falling back through R2, so that vref meets the disturbances it meets in the oscillator | +0.35, -0.09, -0.72% | +0.39, +0.37, +0.36% | 0.72% | model5 |

Attempt 1 left the model 9.6 ns short of each fast half period and 33 ns
short of each slow one. A transistor check outside the bench (the timing cell,
threshold and comparators with the phases from sources, at tt) charged the
sense node to vref in 380.0 ns in the fast range against the model's 374.7 ns,
and in 3337.9 ns in the slow range against 3305.8 ns. Its sense node rose
faster than the model's at first and more slowly near the threshold, where the
input pair's capacitance grows from about 45 to 95 fF as it starts to steer the
tail current (read from the charge of a ramp). Attempt 3 took that into the
model and left the fast charge 1.7 ns short.

The slow range's remaining 30 ns a half period came from vref. In the same
check vref sat 0.8 to 1.4 mV above its rest level during the slow charge,
lifted when the sense node jumps at the switch closing and pulled down by 17 mV
for a moment when the comparator fires. Attempt 4 read vref at the crossing
from the delay runs, which brought the slow range to within 0.39%, but its
step on comparator B to vdd/2 left vref 12.9 mV high at A's crossing in the
fast range. Attempt 5 replaced the step with turns of the model's own
waveform.

Attempt 5 left the fast range falling 1.1% from 27 to 85 C against 0.9% for
the transistors. vref at the crossing was 1.7 mV above rest at 27 C and 2.8 mV
at 85 C in the delay runs, whose turns lasted until 100 ns after the model's
crossing, 56 ns longer than the real half period, so vref had that much longer
to recover from the comparator's kick. The CI run of commit 7881a9a ran
attempt 5 at every corner, and there the fast range was off by up to 2.8% at
the slow corner and 3.5% at the fast one, with vref shifts from -2.6 to +3.6
mV that follow the turn length rather than the circuit.

## Attempt 6: turns as long as the delay

The delay runs first run the reset code at 27 C and 1.8 V in each range with
long turns, and the others then take turns that end 15% and 5 ns after that
run's delay, close to the real half period. The model's value of a delay or a
vref shift at another code now moves with the code's slope relative to the
reset code's slope at the same condition. Before, it moved relative to the
slope at 27 C and 1.8 V, which counted the supply's effect on the slope twice
and doubled the model's supply term in the fast range (-1.35% against -0.68%
for the transistors at 1.62 V, tt). Where a comparator has not fired when the
other side starts, the other sense node's jump lifts vref and the comparator
may not fire at all, so such a run is made again with turns half as long
again.

| corner | fast -20, 27, 85 C | slow -20, 27, 85 C | agree_pct | run |
|---|---|---|---|---|
| slow | +0.17, -0.18, -0.66% | +0.34, +0.33, +0.33% | 0.66% | model8 |
| tt | +3.08, +2.94, +2.22% | +0.38, +0.37, +0.37% | 3.08% | model9 |
| fast | +8.24, +8.08, +5.75% | +0.43, +0.41, +0.40% | 8.24% | model9 |

At tt and fast the runs at code 0 did not fire in turns that short (run
model8), and with the second try (run model9) the fast range's vref at the
crossing fell with the shorter turns, so the model ran 3 to 8% fast there. In
the fast range the half period is only a few times the divider's recovery, so
where the comparator's kick leaves vref at the next crossing depends on the
turn length to within a few nanoseconds, and turns that follow the model
cannot pin it. The slow range is not affected: its vref shift at the crossing
stayed between +0.67 and +1.09 mV at every corner, code and condition.

## Attempt 7: vref at rest in the fast range

The delay runs keep the turns of attempt 5 (until 100 ns past the model's
crossing, again half as long again where a comparator does not fire), and the
slope correction of attempt 6. The model takes vref at the crossing in the
slow range, and vref at rest in the fast range. On the block runs of the CI
run of commit 7881a9a, whose delay runs are those of attempt 5, it gives:

| corner | fast -20, 27, 85 C | slow -20, 27, 85 C | agree_pct |
|---|---|---|---|
| tt | +1.09, +0.82, +1.04% | +0.38, +0.37, +0.37% | 1.09% |
| slow | -0.01, -0.40, -0.59% | +0.34, +0.33, +0.33% | 0.59% |
| fast | +1.61, +1.40, +2.14% | +0.43, +0.41, +0.40% | 2.14% |

This is the model as committed. Its temperature terms follow the transistors
in both ranges within 0.6 points, and its fine sweeps and trim search hold
the project's rows except the fast range's yield (record of model_yield_fast
attempts). The row stays unmet. What is left is the fast range's offset at
the process corners, the vref disturbance that a block run with fixed turns
does not reproduce.
