# LECTRO datasheet

LECTRO is a temperature-compensated RC relaxation oscillator for SKY130 on
1.8 V devices. It gives a 1.2 MHz sampling clock or a 150 kHz sleep clock,
selected by the `range` pin, for a sensor node that keeps time without a
crystal. Each range is trimmed once at 27 C with its own 5-bit code and then
holds its frequency from -20 to 85 C and from 1.62 to 1.98 V.

Two timing capacitors take turns. While one charges through a composite
resistor, the other is held discharged, and an SR latch swaps them when the
charging side's sense node crosses a threshold taken from a divider of the
supply. R1 (res_high_po) feeds both sides, and R2 (res_generic_po, one per
side) runs from the sense node to the capacitor. The zero that R2 adds to the
network cancels the temperature coefficient of the two positive-TC poly
resistors. The threshold and the step at the sense node are both ratios of the
supply, so the period does not depend on the supply to first order. The trim
switches capacitor units only, which leaves the compensation alone.

## Pins

| pin | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `en` | in | high runs the oscillator; low stops the bias and the divider, discharges both capacitors and holds `clk` low |
| `range` | in | low selects 1.2 MHz, high 150 kHz; taken at once while `en` is low, after two `clk` edges while running |
| `trim[4:0]` | in | trim code; a higher code gives a higher frequency |
| `trim_we` | in | a rising edge stores `trim` in the register that `trim_range` selects |
| `trim_range` | in | register written: low fast, high slow |
| `rst_n` | in | low loads both registers with code 17 and clears the range synchroniser |
| `clk` | out | clock, rail to rail, specified into 50 fF |

All inputs are CMOS levels of `vdd`. `rst_n`, `en` and `range` are
asynchronous. `trim` and `trim_range` must be stable 60 ns before the rising
edge of `trim_we` and 5 ns after it (the constraints the logic is timed with).

## Ranges

| range | target | untrimmed spread (reset code) | trim span | trim step |
|---|---|---|---|---|
| fast (`range` low) | 1.2 MHz | -7% (ss) to +44% (ff) | at least 20% down and up from the reset code | at most 1.5% |
| slow (`range` high) | 150 kHz | -14% (ss) to +32% (ff) | at least 20% down and up | at most 1.5% |

The untrimmed spread is at 27 C and 1.8 V with each corner's process and
passives, from the model bench's whole-oscillator runs in the CI run of
commit 167784b. Each code multiplies the period by about 1.0148, and the reset
code 17 sits near the middle. The network is not yet refitted for the
auto-zeroed comparator, so at the fast corner both ranges run past the top of
their trim.

## Trim procedure

The host trims each range once, at 27 C and 1.8 V, against a reference clock
of known frequency, and keeps the two codes in its non-volatile memory. At
every power-up it writes them back after `rst_n`.

1. Pulse `rst_n` low. Both registers hold code 17.
2. Set `range` to the range to trim, and raise `en`. Wait 10 us for the
   first edges.
3. Count `clk` rising edges over a window of the reference, for example 1024
   periods of a 32.768 kHz reference from the tester (31.25 ms, about 37,500
   edges in the fast range and 4,700 in the slow one). The counting error of
   one edge is then 0.003% and 0.02% of the frequency.
4. Compute the ratio of the target to the measured frequency, and from it the
   code: code = 17 + round(ln(target / measured) / ln(1.0148)), held to 0 to
   31.
5. Write the code: set `trim` and `trim_range` (low for fast, high for slow),
   then raise and lower `trim_we`. The new code acts at once, so the period
   in which it lands is disturbed, and the counting must start after it.
6. Count again, and also at the two neighbouring codes. Keep the code with
   the smallest error. The step varies by a few tenths of a percent from code
   to code, so the neighbours are always worth checking.
7. Repeat from step 2 for the other range. Write both codes again after any
   `rst_n`.

A code written for one range does not disturb the other range's register, and
the register of the range not selected may be written while running. A
change of `range` while running takes effect two `clk` edges later, at a safe
point of the cycle, and the period settles within one cycle.

## Characteristics

The comparators are auto-zeroed, and the network and trim are not yet
refitted to them, so the trim, drift and model rows at the corners miss (the
README's results and the pending list give the reasons). The tables are
printed by `lectro/tables.py` from the CI run of commit 167784b. In that run
the rows of the offset as used were judged at tt only; at the slow and fast
corners the same offset bench gave 0.52 and 0.78 mV for A and 0.75 and
1.04 mV for B.

Figures are per corner: tt (typical process, 1.8 V, 27 C), slow (ss, 1.62 V,
-20 C, high resistance and capacitance) and fast (ff, 1.98 V, 85 C, low
resistance and capacitance), each with its source. "Extracted" means the
whole oscillator with both drawn cells (timing network and comparators) as
their extraction, every other block as its schematic with floorplan wire
loads, and the logic in d_cosim. "Schematic" means a block bench without the
drawn cells. "Model" means the period model (`lectro/model.py`) built from
block benches of the same corner.

| figure | limit | source | tt | slow | fast |
|---|---|---|---|---|---|
| Untrimmed frequency, fast range, reset code | 1.08 to 1.32 MHz at tt | extracted | 1.3027 MHz |  |  |
| Untrimmed frequency, slow range, reset code | 135 to 165 kHz at tt | extracted | 152.54 kHz |  |  |
| Output swing, smaller range | at least 90% of vdd | extracted | 104.0% | 105.0% | 103.1% |
| Trim reach, fast range (best code) | at most 1% | extracted | 0.10% | 0.33% | 12.18% |
| Trim reach, slow range (best code) | at most 1% | extracted | 0.20% | 0.04% | 2.46% |
| Trim span down, fast range | at least 20% | extracted | 21.8% | 19.7% | 22.3% |
| Trim span up, fast range | at least 20% | extracted | 22.3% | 19.9% | 22.8% |
| Largest trim step, fast range | at most 1.5% | extracted | 1.471% | 1.335% | 1.506% |
| Trim span down, slow range | at least 20% | extracted | 22.3% | 22.3% | 22.3% |
| Trim span up, slow range | at least 20% | extracted | 23.2% | 23.1% | 23.2% |
| Largest trim step, slow range | at most 1.5% | extracted | 1.505% | 1.501% | 1.505% |
| Drift after trim, fast range, -20 to 85 C, 1.62 to 1.98 V | at most 1.5% | extracted | 1.88% | 1.60% | 2.32% |
| Drift after trim, slow range | at most 1.0% | extracted | 0.60% | 0.82% | 0.68% |
| Comparator A offset sigma, 30 samples | at most 3 mV | extracted | 0.60 mV | 0.52 mV | 0.78 mV |
| Comparator B offset sigma, 30 samples | at most 3 mV | extracted | 0.89 mV | 0.75 mV | 1.04 mV |
| Comparator A offset sigma as used, 30 samples | at most 1.0 mV (project) | extracted | 0.60 mV |  |  |
| Comparator B offset sigma as used, 30 samples | at most 1.0 mV (project) | extracted | 0.89 mV |  |  |
| Comparator offset, change over supply and temperature | at most 0.15 mV (project) | extracted | 0.593 mV | 0.692 mV | 0.671 mV |
| Comparator delay on the network's ramp | at most 12 ns (project) | extracted | 5.77 ns | 8.49 ns | 3.00 ns |
| Comparator delay, change from 1.62 to 1.98 V | at most 0.8 ns (project) | extracted | 0.35 ns | 0.78 ns | 0.58 ns |
| vref at the comparators' freeze, spread over the drift grid | at most 0.15 mV (project) | extracted | 0.206 mV | 0.303 mV | 0.158 mV |
| Trimmed fast range, 1.62 against 1.98 V at 27 C | at most 0.6% (project) | extracted | 0.26% | 0.55% | 0.00% |
| Supply current, fast range, running | at most 40 uA at tt | extracted | 35.4 uA |  |  |
| Start-up, bias within 10% | at most 10 us | extracted | 0.29 us | 0.37 us | 0.25 us |
| Start-up, first full-swing edge, later range | at most 10 us | extracted | 4.34 us | 6.81 us | 3.04 us |
| Cycle jitter, fast range, network's noise only (a lower bound, stretch row not met) | at most 0.05% (stretch) | extracted | 0.056% | 0.071% | 0.045% |
| Model against transistors, largest error | at most 0.5% | model | 1.73% | 2.13% | 1.78% |
| Fast-range drift, model fine sweep | at most 0.5% (stretch) | model | 1.69% | 1.16% | 2.15% |
| Slow-range drift, model fine sweep | at most 1.0% (project) | model | 0.58% | 0.83% | 0.61% |
| Trim reach, fast range, model's own search | at most 1% (project) | model | 0.23% | 0.28% | 11.31% |
| Trim reach, slow range, model's own search | at most 1% (project) | model | 0.42% | 0.05% | 2.83% |
| Frequency yield, fast range, 100 mismatch samples | at least 99% (project) | model | 100% | 100% | 0% |
| Frequency yield, slow range, 100 mismatch samples | at least 99% (project) | model | 100% | 100% | 3% |

| figure (-20, 27 and 85 C, 1.8 V) | source | tt | slow | fast |
|---|---|---|---|---|
| Duty cycle, fast range (%) | extracted | 50.02 to 50.03 | 50.03 to 50.05 | 50.01 to 50.03 |
| Duty cycle, slow range (%) | extracted | 49.98 | 49.98 | 49.98 |
| clk rise 10-90% into 50 fF, fast range (ns) | extracted | 0.11 to 0.12 | 0.13 to 0.13 | 0.10 to 0.11 |
| clk rise 10-90% into 50 fF, slow range (ns) | extracted | 0.12 to 0.12 | 0.13 to 0.13 | 0.10 to 0.11 |
| clk fall 90-10% into 50 fF, fast range (ns) | extracted | 0.09 to 0.11 | 0.10 to 0.12 | 0.08 to 0.10 |
| clk fall 90-10% into 50 fF, slow range (ns) | extracted | 0.09 to 0.11 | 0.10 to 0.12 | 0.08 to 0.10 |
| Supply current while disabled (nA) | extracted | 0.96 to 387.49 | 0.54 to 64.00 | 10.33 to 2444.38 |

The first table holds the specification's rows and the model's rows; the
second the output and the supply current while disabled, read from the model
bench's whole-oscillator runs at the reset code (both ranges, -20, 27 and 85
C, 1.8 V, at each corner's process). The output figures are from the last
whole period of each run, between the transient's own time points, and the
current while disabled is the mean from 230 to 295 ns, after the reset and the
trim write and before enable, so it may hold the tail of the write. Both are printed by `lectro/tables.py`
from the CI run of commit 167784b. The untrimmed frequency and the supply
current are rows at tt only. Every other transistor figure is from the
whole oscillator with the logic in d_cosim, except the offsets, which come
from the comparators, threshold, bias and latch with 30 fixed-seed mismatch
samples.

Cycle jitter is an estimate of the timing network's share alone. ngspice has
no periodic noise analysis, and its devices are silent in a transient, so the
jitter bench holds the fast range at the crossing of side A, with the latch
replaced by sources and the capacitor top set so that the sense node sits at
vref. It integrates the sense node's own noise, from the network, switches
and threshold, with `.noise` from 1 kHz to 50 MHz (a bandwidth typed in, near
that of the comparator's first stage on its schematic), divides it by the
slope at the crossing, and counts two independent crossings a period. The
estimate leaves out the comparators' own noise and the noise that each
comparator stores on its 200 fF coupling capacitor when its feedback switch
opens. That stored noise is a new random offset at every decision, at least
kT/C of 200 fF (0.14 mV rms at 27 C), which is of the same order as the
network's noise. In the CI run of commit e35ae05 the bench gives 112 to 139
uV at the sense node, and adding 0.14 mV rms at each crossing takes the fast
corner's 0.045% to about 0.065%. The cycle jitter is therefore higher than
the figures in the table, and the stretch row is not met at any corner.

The model's frequency is 0.3 to 0.4% above the transistors' in the slow range
at every corner. In the fast range it is within 0.6% at the slow corner, and
0.8 to 2.1% high at tt and fast, so its fine sweep and its yield in the fast
range are an outline and not a figure to design to (the project's record of
model_agreement attempts). The yield counts the samples for which some code
trims a range within 1% at 27 C and 1.8 V, over R2 and capacitor mismatch
from the kit's mismatch constants and each comparator's offset at 2.67 and
1.56 mV sigma, the figures of the continuous-time comparator's offset bench
still typed into the model. The auto-zeroed comparator's bench gives 0.5 to
1.0 mV.

## Curves

![frequency over temperature](datasheet_frequency.png)

Frequency against temperature, relative to each curve's value at 27 C and 1.8
V. The lines are the model's fine sweep at its own trimmed code, the circles
the whole oscillator at the reset code and 1.8 V.

![trim curve](datasheet_trim.png)

Frequency of every code at 27 C and 1.8 V, from the trim bench.

![start-up](datasheet_startup.png)

`clk` from enable at the reset code, 27 C and 1.8 V, from the model bench's
whole-oscillator runs. The first half period is longer while vref settles.

## Layout

The timing cell (251 x 509 um, 127,740 um2) and the comparator (64 x 116 um,
7,435 um2, placed twice) are drawn and extracted; the areas are those of the
CI run of commit 167784b. The control logic is placed and routed by the stock
OpenROAD flow on sky130hd in 70 x 70 um. Their pictures are in the README.

![timing cell](lectro_timing.png)
