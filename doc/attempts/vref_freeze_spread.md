# vref_freeze_spread: attempts

The row bounds the spread of vref, read at each phase edge of the drift
bench's settled periods against its level with the oscillator stopped, to at
most 0.15 mV over -20 to 85 C and 1.62 to 1.98 V at every corner.

| attempt | reference | worst spread | source |
|---|---|---|---|
| 1 | continuous-time comparators on vref (the review's figure at the crossing) | 0.2 to 2.9 mV at the crossing | design review, RV-11 |
| 2 | no comparing comparator on vref; a same-size dummy on vref's side of the plate switch | 0.33 mV at slow, 0.20 mV at fast (fast range) | CI run of commit 8883a0a, rerun of commit 4c52e96 |

The divider was not stiffened. What is left is vref sitting 0.10 to 0.43 mV
below its level, rising with temperature and supply, from the zeroing
comparator's plate and switch kicks, which decay over two to three time
constants of the 196 kOhm source before the next freeze.

With the compact comparator layout and its output stage at 5 uA (commit
ba310a3, not aimed at this row), the drift bench gave 0.21 mV at tt, 0.30 mV
at slow and 0.16 mV at fast, vref sitting 0.14 to 0.48 mV below its level
(`signoff sim` runs, one corner each). Stiffening the divider by the plan's
2 uA would take the supply current from 35.4 uA to about 37.4 uA at tt, over
the 36 uA design budget, so it waits until the current is found elsewhere.
