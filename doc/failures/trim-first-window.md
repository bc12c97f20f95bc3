# Trim bench: first window too short at the slow corner

## What was seen

In the CI run of commit f0b5f74, the trim bench stopped at the slow corner
with "3 rising edges between 0.36 us and 4.7 us, and 4 are needed", and
printed a Python traceback instead of a clean error. The waveform that the
same run left for the fast range at tt is short in the same way.

## Cause

The first window of the stepped sweep holds the enable, the long first period
while vref settles from vdd, the two dropped periods and the measured one, at
code 0 (the slowest code). At ss the oscillator runs about 16% slow before
trim, so 3.2 nominal periods with the 1.3 margin were not enough. Even at
tt they were not, because the window opens 60 ns after enable and so never
counts the rising edge at enable itself. The
waveform error was not one of the errors that the bench's driver reports.

## Fix

The first window is now 5 nominal periods long, and the driver reports a
waveform error like a failed simulation and exits non-zero. The CI run named
in the README ran the trim bench to its end at all three corners with it.
