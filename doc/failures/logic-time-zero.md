# Control logic: reset lost at time zero under d_cosim

## What was seen

With `rst_n` held low from the operating point, the thermometer words stayed
at 0 V in ngspice instead of showing the reset code 17 (14 fast units). When
`rst_n` rose later, nothing changed, and the trim registers stayed unknown in
Icarus.

## Cause

The Icarus shim of d_cosim (`ivlng`) deposits the input values before the
module's processes wait on their edges, so a level present at time zero gives
no `negedge rst_n`. Outputs computed at time zero are not reported to ngspice
either: a probe module with `assign na = !a` and `a` tied low kept `na` at 0 in
ngspice, while the same assignment with a 0.1 ns delay was reported. Events
after time zero pass both ways.

## Fix

The RTL keeps its ordinary asynchronous reset. Every deck that runs the logic
asserts `rst_n` after the operating point, for example high at 0, low from 5 ns
to 20 ns, then high. The netlist of the logic carries the same rule beside the
d_cosim instance.
