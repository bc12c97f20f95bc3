# Jitter bench on the auto-zeroed comparator

The jitter bench found the capacitor-top voltage at which comparator A's
output crossed mid-rail in DC sweeps, and divided the output noise by the
gain there. The auto-zeroed comparator has no such point: in DC its first
stage's input is held only by the open feedback switch's leakage, and its
output is a gate. The sweep found no crossing and ngspice stopped on its
bad range.

The bench now sets the sense node at vref by two corrections of the
capacitor top, as the sense bench does, and integrates the sense node's own
noise up to 50 MHz, about the first stage's bandwidth on its schematic. That
bandwidth is typed in, not taken from the comparator's measured response,
and the comparator's own noise is not in the estimate; both are left for the
honest jitter estimate of the design review (RV-14).
