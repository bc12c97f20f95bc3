# offset_systematic: attempts

The row holds the change of each comparator's offset, without mismatch,
over 1.62 to 1.98 V and -20 to 85 C, to at most 0.15 mV at every corner. The
lever is the dummy beside the first stage's feedback switch (0.84/0.15 um),
whose width sets how much of the switch's charge, which grows with vdd, stays
on the stored level.

| attempt | dummy width | slow | tt | fast | source |
|---|---|---|---|---|---|
| 1 | 0.42 um (half size) | 0.23 mV | 0.31 mV | 0.41 mV | prototype decks, schematic, offset at 0.02 mV/ns |
| 2 | 0.52 um | 0.09 mV | 0.03 mV | 0.08 mV | prototype decks, schematic |
| 3 | 0.52 um, first-stage gain 30 | 0.07 mV | 0.10 mV | 0.17 mV | prototype decks, schematic |
| 4 | 0.50 um, first-stage gain 30 | 0.06 mV | 0.12 mV | 0.31 mV | offset_drift bench of the CI run of commit 8883a0a, extracted |

On the schematic, `signoff sim` of the offset_drift bench at tt gave 0.24,
0.25 and 0.32 mV with dummies of 0.50, 0.52 and 0.55 um (A at 85 C and
1.98 V lies 0.14 to 0.32 mV below the other three conditions in each). The
offsets that the prototype decks read after a second zeroing were flatter
than the bench's first crossing after power-up, which is not explained yet.

Attempt 5 varied the dummy on the drawn cell. The offset_drift bench of
commit 249e46c was run with `signoff sim` at each corner, and its deck was
then rerun with the dummy's width changed in the extracted comparator. The
offsets of A, at (-20 C, 1.62 V), (-20 C, 1.98 V), (85 C, 1.62 V) and
(85 C, 1.98 V), in mV:

| dummy width | tt | fast | spread at tt | spread at fast |
|---|---|---|---|---|
| 0.50 um (as drawn) | -0.19, -0.10, -0.25, -0.17 | -0.65, -0.46, -0.79, -0.63 | 0.16 | 0.33 |
| 0.56 um | -0.47, -0.52, -0.57, -0.63 | -1.00, -0.98, -1.17, -1.18 | 0.16 | 0.20 |
| 0.62 um | -0.76, -0.95, -0.89, -1.09 | -1.35, -1.50, -1.55, -1.72 | 0.33 | 0.37 |

At 0.56 um the supply term is gone at the fast corner, but 0.17 to 0.20 mV
of temperature term stays, and the mean offset doubles. The charge that the
switch and its dummy exchange scales with vdd - Vt, so a dummy that cancels
the supply term should also cancel most of the temperature term. What
remains is therefore likely the output stage, whose trip level is not
stored. It sits behind a gain of about 300 (30 and 10), so 30 to 50 mV of
difference between o2's zero level and xa3's trip level over temperature
gives 0.1 to 0.17 mV at the input. The dummy stays at 0.50 um. The next step is
to store the output stage's trip level as well, or to raise the gain ahead
of it.

Attempt 6 is the output stage of the delay's attempt 6 (xl3 at 5 uA, on
while armed). Its trip now lies a little above o2's zero level, and the
stages ahead of it are not linear that far from their zero levels, so the
comparator decides about 3 mV before the input reaches vref. That early
decision is trimmed out with the period, but it moves with supply and
temperature. `signoff sim` of the offset_drift bench on commit ba310a3 gave,
for A at (-20 C, 1.62 V), (-20 C, 1.98 V), (85 C, 1.62 V) and (85 C, 1.98 V):

| corner | offsets of A | spread |
|---|---|---|
| tt | -3.02, -3.49, -3.30, -3.61 mV | 0.59 mV |
| slow | -2.43, -2.95, -2.58, -3.11 mV | 0.69 mV |
| fast | -3.95, -4.08, -4.37, -4.61 mV | 0.67 mV |

The row misses by more than before. The offset now falls as the supply
rises, which is the direction that cancels the ramp's own effect on the
delay, and the trimmed fast range's change between 1.62 and 1.98 V fell to
0.26% at tt, 0.55% at slow and 0.003% at fast (drift bench, same commit).
The same change took comparator B's offset sigma as used to 1.04 mV at the
fast corner (0.89 mV at tt), against 0.78 mV for A, so the stage's trip level
now reaches the input through B's samples of mismatch as well. A source
between 3 and 5 uA, or an output stage whose trip is stored with the others,
is the next step.
