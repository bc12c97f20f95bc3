# Comparator delay on the slow ramp

The delay from the sense node crossing vref to `out` at vdd/2 is 21 to 23 ns on
the 0.45 mV/ns ramp at every corner, against 12 ns.

Waveforms at slow show where the time goes. The first stage (80 kohm loads,
about 55 fF on each output) lags the input by about 4 ns and has a gain of
about 4. The high-impedance output of the PMOS second stage then integrates
this small signal: it has to travel from near 0 V to about 0.45 V, and it gets
there 14 ns later. The NMOS third stage and the inverters add about 3 ns.

The delay is set by gain-bandwidth, not by slewing. Ten nanoseconds after the
crossing the input is only 4.5 mV past vref, so the first stage delivers about
20 mV and the second stage pair is still nearly balanced. An extra diode-loaded
stage between the two (tried with 2/1 um and 1/2 um lvt diodes) had a gain
below 1 once its output level was low enough for the next pair to stay
saturated at fast, and it only added lag.

What is left to try: a cascode on the input pair drains to cut the first-stage
capacitance (its large drain junctions are most of the 55 fF), which needs a
bias that keeps the sense-side device saturated at idle; a smaller swing on the
second-stage output (a clamp near the mirror level); and more second-stage
current, which the 12 uA budget does not leave room for.
