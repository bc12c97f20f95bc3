# Sense bench measured Cp away from the crossing

## What was seen

After the timing network changed (plates on `vss`, R2's body capacitance,
refitted arrays), the sense bench's fixed capacitor-top level of 0.105 vdd
left `xa` 15.4 mV (tt), 21.5 mV (slow) and 20.4 mV (fast) above `vref`, so
Cp was read with comparator A off balance: 385.1, 397.7 and 366.8 fF
(runs `build/runs/sense_*` before the fix, commit "Trim spare codes: attempt
3 on the extracted cell").

## Cause

The level was set by hand for the first cut's ratio a = R1/(R1 + R2) at tt,
and a moves with the network and the corner.

## Fix

The bench now starts from 0.1 vdd and corrects the level twice through the
divider (xa follows about 0.75 of ya), which puts `xa` within 0.001 mV of
`vref` at every corner. Cp at the crossing is 374.3, 382.1 and 361.0 fF
(same runs after the fix).
