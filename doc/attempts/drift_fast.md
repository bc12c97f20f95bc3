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

## Attempt 5: fast-range R2 segment set by minimax on the extracted cells

We first took R2's full body capacitance out of a copy of the extracted
timing cell to see where the slope comes from. At tt, code 18, the fast
range then runs at 1799 kHz instead of 1205 kHz, so the body capacitance
takes about 137 ns of the 415 ns half period, and the frequency goes from
-0.55% at -20 C to -0.83% at 85 C (1.8 V). That is a curvature of about
-2.5e-4 %/C2 with almost no linear term. With the body capacitance the
linear term is about -0.018 %/C, so the body capacitance brings in the
whole slope. It charges through R2, whose +892 ppm/C it takes on.

The range segment was then swept in scratch copies of the netlist that
signoff simulates (the `cells.spice` of a drift or osc bench run), with the
segment's length and its body capacitance scaled to L and the fast array's
MIM units and base scaled by s, so that each L runs near 1.2 MHz. Each point
is one whole-oscillator transient from enable, run with
`lectro.oscillator.frequency` and signoff's ngspice start-up settings.
Figures are the deviation from the 27 C, 1.8 V frequency in %, worst in
the last column.

Comparator schematic, netlists of the drift bench of the CI run of commit
9ac1764 (tt code 18, slow code 30, fast code 0):

| corner | L (um) | s | -20 C 1.62 / 1.8 / 1.98 V | 27 C 1.62 / 1.98 V | 85 C 1.62 / 1.8 / 1.98 V | worst |
|---|---|---|---|---|---|---|
| tt | 700 | 1.15 | -0.66 / -0.17 / +0.23 | -0.48 / +0.41 | -1.90 / -1.45 / -1.07 | 1.90 |
| tt | 900 | 1.326 | -1.26 / -0.74 / -0.30 | -0.53 / +0.44 | -1.42 / -0.93 / -0.52 | 1.42 |
| tt | 1100 | 1.6 | -2.07 / -1.51 / -1.04 | -0.57 / +0.49 | -0.75 / -0.22 / +0.24 | 2.07 |
| slow | 920 | 1.355 | -1.19 / -0.58 / -0.06 | -0.61 / +0.52 | -1.38 / -0.80 / -0.29 | 1.38 |
| fast | 920 | 1.355 | -1.79 / -1.33 / -0.97 | not run / +0.37 | -1.26 / not run / -0.45 | 1.79 |

Drawn comparator's extraction, netlists of the osc bench runs
`build/runs/osc920_tt` and `osc920_fast` (the timing cell drawn with a
920 um segment in three strips; tt code 21, fast code 5):

| corner | L (um) | s | -20 C 1.62 / 1.98 V | 85 C 1.62 / 1.98 V | worst |
|---|---|---|---|---|---|
| tt | 800 | 0.915 | -0.89 / +0.28 | -2.03 / -0.95 | 2.03 |
| tt | 920 | 1 | -1.25 / -0.03 | -1.76 / -0.63 | 1.76 |
| fast | 800 | 0.915 | -1.21 / -0.15 | -2.20 / -1.18 | 2.20 |
| fast | 920 | 1 | -1.67 / -0.56 | -1.91 / -0.84 | 1.91 |

The linear term can be set, but not the supply term. At 1.62 V the
frequency is 0.5 to 0.9% below its 1.8 V value at every temperature, and
more with the drawn comparator than with its schematic. The threshold and
the step are ratiometric, so this comes from what is not: the comparator's
delay, which grows as the slower ramp at low supply reaches the threshold
(38 ns extracted against 28.5 ns on the schematic), and the latch and
driver delays. Interpolating the two worst points of the tables, the
minimax over the corners with the drawn comparator lies near L = 960 um,
with about 1.7% at tt and 1.8% at fast. That length is built (three
strips of 320 um), and the units are refitted for it.

Result: not met. The row needs the supply term to shrink, which means a
shorter comparator delay (the comparator_delay row, 12 ns) or a threshold
that compensates the delay's supply dependence, both changes of the
comparator or the threshold block and not of the timing network. The CI
run's figures stand in the pending list.
