# Timing cell layout: coupling between the two sides

## What was seen

Magic's extraction of the first LVS-clean draft (`signoff extract`,
capacitance only) put 138 fF between `ya` and `yb`, and 265 fF between the
two range capacitor plates `trangea` and `trangeb`. With the fast range at
the reset code, the capacitance at `ya` was 0.53% above that at `yb`
(bench `timing_caps` at tt).

## Cause

The base and range units of both sides were joined by metal5 buses that ran
straight over the units of the column, so every bus crossed the other side's
top plates. The `ya` and `yb` buses in the switch strips ran side by side for
about 500 um. The mismatch came from the R2 chains, whose jumpers were not
alike (the A chain ended far from its range segment), and from the switch
stubs of side A, which all crossed the `yb` bus to reach the outer `ya` bus.

## Fix

- Every base and range unit is tabbed to a bus of its own side in the spine
  beside its column, so no bus crosses a plate of the other side.
- The `ya` and `yb` buses in each strip are 0.6 um wide with a vss shield
  between them, and the outer bus is the corner's own side, so the stubs of
  the two sides balance over the two blocks.
- The A chain runs from the right to its range segment at the far left, and
  the B chain is its mirror image about the middle of R1.

The next extraction gave 18 fF between `ya` and `yb`, 37 fF between the range
plates, no extracted capacitance between `xa` and `xb`, and a mismatch of 0.11
to 0.14% over the three corners (`signoff run signoff/lectro_timing.toml`).
