# Simulation: period error at reltol = 1e-3

## What was seen

A 6 us fast-range run with reltol = 1e-3 gave periods of 780 to 795 ns,
changing from cycle to cycle. With reltol = 1e-4 the same deck gave
810.95 ns on every cycle, within 0.01 ns.

## Cause

The sense node approaches the threshold at about 0.45 mV/ns, so a 1 mV error
in the integrated ramp is a 2 ns error in the crossing. The looser tolerance
lets the truncation-error control take steps whose error is of that order.

## Fix

Every bench runs with reltol = 1e-4 (the configuration's spice options) and
a longest time step of 20 ns (40 ns in the slow range). This costs about
four times the time points of reltol = 1e-3.
