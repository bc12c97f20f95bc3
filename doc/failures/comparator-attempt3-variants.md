# Comparator, third delay attempt: output falls at slow while the bias starts

## What was seen

Two variants of the third attempt at the comparator's delay (see the record
of comparator_delay attempts) failed comparator_idle_out at the slow corner
in `signoff sim signoff/lectro.toml comparator --corner slow`:

- with the clamp's reference device `xcb` cut from 32 um to 16 um, `out` fell
  for about 10 ns after the detector released the second-stage output, and
  idle_out read -0.024 V;
- with 108 kOhm first-stage loads and a 5 uA second stage, idle_out read
  -0.028 V, and the input capacitance at rest rose to 42 fF at tt and 159 fF
  at fast.

## Cause

In the first variant, `clamp_top` settles slowly after enable, so the clamp on
the second-stage output overshoots to about 0.42 V, above the third stage's
trip point. The cause in the second variant was not looked into.

## Fix

The first variant went back to 32 um; the second was dropped. Neither is in
the design, because the third attempt as a whole was not adopted.
