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
