# drift_fast: attempts

The row holds the fast range within 1.5% of its 27 C, 1.8 V frequency over
-20 to 85 C and 1.62 to 1.98 V, after a trim at 27 C and 1.8 V.

## Attempt 1: first cut

Run: `signoff sim signoff/lectro.toml drift --corner tt` on the first cut
(comparator with its output clamp, before its idle input capacitance was
reduced). Trimmed to code 15, 1195.6 kHz.

| condition | frequency (kHz) |
|---|---|
| -20 C, 1.62 / 1.8 / 1.98 V | 1191.4 / 1195.6 / 1199.1 |
| 27 C, 1.62 / 1.98 V | 1191.8 / 1198.8 |
| 85 C, 1.62 / 1.8 / 1.98 V | 1144.5 / 1148.5 / 1152.2 |

Result: 4.28% at tt, missed. The whole miss is at 85 C. The slow range, whose
sense-node term is eight times smaller, moved only 0.83%. The comparator's
sense-side input device goes into triode while its sense node idles at 0 V,
and at 85 C its capacitance on the sense node rises to a few hundred fF (the
comparator bench's `cin_idle_ff`), which lengthens the charge of the sense
node through R1.

## Attempt 2: comparator input kept out of triode

Run: `signoff sim signoff/lectro.toml drift --corner tt` with the comparator's
first stage at 4 uA on about 70 kOhm loads (idle input capacitance 3 to 52 fF
at tt over temperature). Trimmed to code 16, 836.0 ns.

| condition | period (ns) |
|---|---|
| -20 C, 1.62 / 1.8 / 1.98 V | 840.6 / 837.1 / 834.5 |
| 27 C, 1.62 / 1.98 V | 839.5 / 833.3 |
| 85 C, 1.62 / 1.8 / 1.98 V | 849.1 / 845.7 / 843.0 |

The bench printed 2.83%, but that figure came from latch flips that the
simulator's trapezoidal integration caused at -20 C (see the failure note on
the latch). Read from the whole periods above, the worst deviation is +1.56%
at 85 C and 1.62 V, still just over the limit: the period rises by about 1.2%
from 27 to 85 C and moves about 0.7% over the supply range.

## Attempt 3: longer fast-range R2 segment

The range segment of R2 was lengthened from 350 to 500 um, which lowers ``a``
in the fast range and tilts its temperature coefficient by about -60 ppm/C
(estimated from a sweep of the network alone), and the trim units were
re-sized for it. Every bench now runs with gear integration. The figures are
those of the CI run of commit f0b5f74 (5668 s).

Result of attempt 3, from the drift bench of that CI run: 1.13% at tt
(code 17), 1.31% at slow (code 28) and 1.37% at fast (code 0, the lowest,
where the trim runs out). The row is met at every corner, with less than
0.2% to spare at fast.

## Attempt 4: the network with its layout parasitics

The first cut met the row with R2's body capacitance at its area term only
and the switched plates left out. With the plates on `vss`, R2's body
capacitance at its full area and edge value, the extracted timing cell and
the comparator resized for offset margin, the drift bench of the sign-off
run of commit aaa5c62 (`build/signoff/lectro/spec/drift`) gave, for the
fast range:

| corner | code | -20 C (1.62 / 1.8 / 1.98 V) | 27 C (1.62 / 1.98 V) | 85 C (1.62 / 1.8 / 1.98 V) | worst |
|---|---|---|---|---|---|
| tt | 18, 1205.5 kHz | -0.17 / +0.29 / +0.67% | -0.46 / +0.38% | -2.30 / -1.88 / -1.52% | 2.30% |
| slow | 30, 1199.5 kHz | -0.20 / +0.35 / +0.81% | -0.53 / +0.45% | -2.23 / -1.72 / -1.29% | 2.23% |

The fast corner's drift did not finish in that run. The slow range stayed
at 0.75% at the slow corner.

Result: missed at tt and slow. The frequency now falls by about 1.9% from
27 to 85 C, where it fell by about 1.2% in attempt 3. By a hand estimate,
not separated by simulation, most of the new slope is the body
capacitance, which charges through R2 and so takes R2's +892 ppm/C (R2 times
half of 0.74 pF is about 60 ns of the half period). The comparator's own
delay grows by 2.1 ns from -20 to 85 C (comparator bench at tt), against
0.7 ns before the resize, which adds about 0.3%. The comparator's idle input
capacitance at 85 C is 52 fF before and after the resize. Fitted at tt and 1.8 V, the
frequency goes as -0.018%/C with a curvature of -2.5e-4 %/C2, so a linear
term set again by minimax (about +0.021%/C) would leave about 0.7% over
temperature and about 1.1% with the supply. That is the next attempt: the
fast range's R2 segment lengthened (attempt 3 found about -60 ppm/C per
150 um of it), set over the three corners on the extracted cell, with the
units refitted after it. It was not made here, because each step needs a
refit and a drift run at three corners.
