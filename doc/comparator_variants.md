# Comparator variants

The auto-zeroed comparator went through four variants before the one in
`circuits/lectro_comparator.spice`. Each was run as a prototype deck of one
comparator with the bias and threshold blocks, its sense node driven by a
step and a ramp at the corner's own slope (0.33 mV/ns at slow, 0.45 at tt,
0.51 at fast, scaled with the supply), and an offset deck that stores the
offset and crosses it at 0.04 and 0.02 mV/ns. These decks were scratch work
and are not kept; the benches in `benches/` took over their method. The
figures are on the schematic.

| variant | delay, worst corner | change 1.62 to 1.98 V, worst | offset sigma, tt | offset change over supply and temperature, worst | why it was left |
|---|---|---|---|---|---|
| three coupled stages, each zeroed (plan) | 47 to 53 ns | 2.6 ns | not run | 0.33 mV | first stage at full gain lags the ramp; railed stages leak their stored level (design review, CP2-2 to CP2-4) |
| zeroed first stage, pair against a replica of its level, clamp | 12.4 ns | 1.3 ns | not run | 0.36 to 0.55 mV | replica differs from the first stage over supply; clamp too shallow |
| zeroed first stage, pair against its stored level, clamp | 11.4 ns | 1.2 ns | 1.5 mV (24 samples) | 0.09 to 0.13 mV | second stage's offset passes, divided only by the first stage's gain |
| both stages zeroed, diode-limited stages, delay line (kept, then shortened) | 10.5 ns | 0.58 ns | 0.28 mV (24 samples) | 0.23 to 0.41 mV with a 0.42 um dummy | the stored offset rose with the supply; the dummy was resized |
| as above, 0.5 um dummy, first-stage gain 30, switches at the compare edge | 8.7 ns | 0.94 ns (slow) | 0.36 mV (24 samples) | 0.07 to 0.17 mV | in use |

A single-ended stage with a current-source load rails before the crossing
and slews back after it, so every stage here has a diode load that sets its
gain and keeps its output a few tenths of a volt from its zero level. The
first stage's lag is its gain over its bandwidth, about 3 ns at a gain of
30. The second stage is closed on its own input while zeroing, so its pair
and mirror need no area for matching and stay small on the first stage's
output.
