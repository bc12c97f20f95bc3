# Period model: vref is not at rest when the comparator meets it

## What was seen

With Cp in stretches the model still gave the slow range 0.9% above the
whole oscillator at tt, about 30 ns short in each 3.4 us half period. In the
transistor check of the charge alone, vref stood 0.8 to 1.4 mV above its rest
level through the slow charge, and dipped by 17 mV for a moment when a
comparator fired.

## Cause

When a charge switch closes, the sense node jumps by about 0.3 V, and the
input pair couples part of that step into vref. The divider (196 kOhm behind
0.4 pF and the input pairs) needs several microseconds to return, so the
comparator meets a vref about 1 mV high, which is 0.5% of the period.

## Fix

The delay runs of the model bench now drive both sense nodes in turns with
the model's own waveform, B, A, then B, each falling back through R2 when the
other starts, and read vref at each crossing as well as the delay. The model
takes the threshold as vref at the crossing. A first version of these runs
fired comparator B with a step to vdd/2, which left vref 12.9 mV high in the
fast range, and gave a model 6% low (attempt 4 in the record of
model_agreement attempts). The turns fixed that (attempt 5).
