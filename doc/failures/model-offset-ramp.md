# Model bench: offset ramp off the divider under the divider fault

## What was seen

In the CI run of commit 167784b the planted fault threshold_tap_low was not
caught. With the fault, the model bench stopped in its offset run at -20 C
("measure trip_a when: out of interval") instead of printing a frequency
that fails model_untrimmed_fast, and signoff counts a bench that gives no
value as not caught.

## Cause

The offset runs ramp both sense nodes from 15 mV below the divider's nominal
ratio (8/25 of vdd) to 15 mV above it. The fault taps vref one unit low, at
504 mV instead of 576 mV at tt, so the ramp started 57 mV above vref. The
comparator, which since its output stage went to 5 uA decides about 3 mV
early anyway, fired at once when armed, before the measurement window.

## Fix

Each offset run is preceded by an operating point of the same divider, and
its ramp is centred on that level. Without the fault the level is within
0.05 mV of the nominal ratio, and `signoff sim` of the model bench at tt
moved each comparator's offset by at most 0.008 mV against the CI run. With
the fault the offsets are read again and the model's untrimmed frequency
leaves its window.
