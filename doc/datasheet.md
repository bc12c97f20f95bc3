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
| fast (`range` low) | 1.2 MHz | about -17 to +24% over the process corners | at least 20% down and up from the reset code | at most 1.5% |
| slow (`range` high) | 150 kHz | about -18 to +25% over the process corners | at least 20% down and up | at most 1.5% |

Each code multiplies the period by about 1.0148. The reset code 17 sits near
the middle, so that a part at either process corner has codes to spare.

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

Figures are per corner: tt (typical process, 1.8 V, 27 C), slow (ss, 1.62 V,
-20 C, high resistance and capacitance) and fast (ff, 1.98 V, 85 C, low
resistance and capacitance), each with its source. "Extracted" means the
whole oscillator with both drawn cells (timing network and comparators) as
their extraction, every other block as its schematic with floorplan wire
loads, and the logic in d_cosim. "Schematic" means a block bench without the
drawn cells. "Model" means the period model (`lectro/model.py`) built from
block benches of the same corner.

FIGURES
