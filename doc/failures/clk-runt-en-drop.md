# clk runt when en drops for 50 ns

## What was seen

In the CI run of commit 9ac1764 the pulse bench, which drops `en` for 50 ns
twice while the fast range runs, gave a shortest clk pulse of 0.67 ns at tt
and 0.86 ns at slow (40.1 ns at fast), against at least 20 ns. The first
cut gave 51.9 ns at tt.

## Cause

Not found yet. Two runs of the pulse bench at tt narrow it down: with the
first cut's comparator netlist (commit fb2d94c) in today's oscillator the
pulse is 51.9 ns again, and with today's comparator less the device that
holds its clamp off while unbiased it is 1.0 ns. So it comes with the
resized second stage (12/2 um pair, 6/6 um mirror), whose slower internal
nodes change how the comparators recover when the bias stops for 50 ns.

## Fix

Not made. The row stands in the pending list with these figures.
