# comparator_delay_supply: attempts

The row holds the change of the comparator's delay between 1.62 and 1.98 V,
the larger of -20 and 85 C, on the timing network's own ramp, to at most
0.8 ns at every corner. The ramp at the crossing follows the supply (0.33 to
0.40 mV/ns at the slow corner), so a comparator whose delay falls with its
input's slope gains time at 1.98 V.

| attempt | comparator | slow | tt | fast | source |
|---|---|---|---|---|---|
| 1 | three capacitively coupled stages, each zeroed, delay line | 1.8 ns | 2.2 ns | 2.6 ns | design review, CP2-3 (one comparator, ideal bias) |
| 2 | first stage zeroed, second stage a pair against the stored first-stage level, clamped | 1.1 to 1.3 ns | 0.7 to 0.8 ns | 0.5 to 0.6 ns | prototype decks, comparator alone with bias and threshold |
| 3 | second stage zeroed around its own input, diode-limited stages, first-stage dummy of 0.42 um | 0.58 ns | 0.17 ns | 0.44 ns | prototype decks |
| 4 | as 3, dummy of 0.5 um and a first-stage gain of 30 | 0.94 ns | 0.06 ns | see the CI run | `signoff sim signoff/lectro.toml comparator` on the schematic |

Attempt 3 meets the row but not ``offset_systematic``: with the smaller dummy
the stored offset rises with the supply by 0.15 to 0.37 mV, which is what
held the delay's change down, since a threshold that rises with the supply
makes the comparator fire later at 1.98 V. Sizing the dummy for a flat offset
(attempt 4) leaves the ramp's own effect, about 0.9 ns at the slow corner.

The specification's own figure is the trimmed fast range's spread between
1.62 and 1.98 V (row ``drift_supply_fast``, 0.6%). The way left open is the
one the plan names: a small supply dependence of the threshold itself, in the
divider rather than in the comparator's offset, so that the offset rows stay
flat. It is not built.

Attempts 5 and 6 are those of the delay's own record. With the compact
layout (attempt 5) the change was 1.27 ns at tt, 1.74 ns at slow and
0.70 ns at fast. With xl3 at 5 uA and switched (attempt 6) the
comparator bench gave 0.347 ns at tt, 0.779 ns at slow and 0.583 ns at
fast, so the row is met, with 0.02 ns to spare at slow. At 6 uA the slow
corner gave 0.26 ns (edited deck, the delay's attempt 6).
