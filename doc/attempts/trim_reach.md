# trim_reach_fast and trim_reach_slow: attempts

The rows ask that at each process corner, at 27 C and 1.8 V, some code puts
each range within 1% of its target.

## Attempt 1: code 17 centred on target at tt

The trim units were sized so that code 17 gives 1.2 MHz and 150 kHz at tt
(the osc bench of the CI run named in the README gives 1.2005 MHz and
149.8 kHz), with 17 steps of 1.41% below and 14 above. The drift bench's trim
search of the same run shows what happens at the corners: at ss the fast
range needs code 28 and the slow range code 29, while at ff the lowest code,
0, still leaves the fast range at 813.9 ns (1.2287 MHz, 2.4% high) and the
slow range at 6551.5 ns (152.6 kHz, 1.7% high). The ff process with low
resistors and capacitors speeds the oscillator up by more than the 21% that
the code range reaches below code 17.

The review of the design as built (R-1 in the design review) predicted this
and suggests centring code 17 a few percent slow at tt and sizing the units
with the MIM edge term. That is the next attempt. Centring slower leaves less
room at ss, where the slow range already needs code 29 of 31, so the span
itself may have to grow while every step stays under 1.5%.
