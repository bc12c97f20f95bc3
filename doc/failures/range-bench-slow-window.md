# Range bench: too few slow periods at the slow corner

## What was seen

In the CI run of commit a38f7ba the range bench's post-processing stopped
at the slow corner with "2 whole periods after the change of range, and 3
are needed" (`build/signoff/lectro/spec/range/slow/post.log`), so the rows
range_change_pulse and range_change_settle had no value there. The CI run
of commit 9ac1764 had measured the same bench at the slow corner.

## Cause

The deck takes `range` high at 6 us and low again at 40 us, and the
post-processing counted slow periods only up to 40 us. `rng` follows the
pin at the second clk edge, so the slow range starts near 8 us, and at the
slow corner its period is about 8 us. The refitted units put code 17 half a
step slower in the slow range, and the fourth edge fell after 40 us.

## Fix

The slow range's periods are now counted until `rng` changes back, up to
two slow periods after the pin, which it still runs in. The deck is the
same. The post-processing run on that CI run's waveforms gave 426, 501 and
336 ns and 0 periods (tt, slow, fast), as did the CI run of commit bf2c725.
A test with slow periods of 12 us, of which only two end before the pin
changes back, fails on the old code.
