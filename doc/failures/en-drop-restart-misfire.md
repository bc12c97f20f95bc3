# Comparator fires right after an en drop at the slow corner

## What was seen

In the CI run of commit 167784b the pulse bench gave 17.46 ns at the slow
corner against the 20 ns of clk_pulse_en_drop (51.9 ns at tt, 52.0 ns at
fast). In its waveform the second 50 ns drop of en, at 4.90 us, falls in the
low half of clk. clk rises as en returns at 4.954 us and falls again 17.5 ns
later, so comparator A decided almost at once after the restart instead of a
half period later. The commit before the output stage changed, 4c52e96, gave
25.3 ns at its worst.

The bench drops en at two fixed times, and at tt and fast both land where
the restart does not misfire, so its 51.9 and 52.0 ns hold for those times
alone. At tt a 50 ns drop late in a clk high half gives the same early
decision of comparator A after the restart, and a clk high pulse under 20 ns
once en returns, after which the oscillator runs on normally. A drop early in
the high half does not. This was seen in whole-oscillator runs at tt with the
drop moved, which are not kept in the project, and the pulse bench was not
changed.

## Cause

Read from that waveform and the change, not yet from the comparator's
internal nodes: with xl3 at 5 uA, the level that holds d3 low before the
crossing has less margin, since the output stage now trips just above o2's
zero level. After a short drop the stages have not returned to their zero
levels when the comparator is armed again, and xa3 no longer holds d3
against the larger source.

## Fix

Not made yet. The row stays pending. The enable guard itself is to be fixed
at its cause (design review, RV-13), and the comparator's output stage is to
be brought back between 3 and 5 uA or given a stored trip level (record of
offset_systematic attempts, attempt 6). Both are checked by the pulse bench.
