# Trim bench: a harmless line of the logic's shim failed the run

## What was seen

In the CI run on the commit after "README: the finished CI run's figures"
(4497 s, SIGNOFF FAIL), the trim bench exited with 1 at tt: its slow-range
stepped transient had run to its end, but its log held

    Error: time reversal (0.000531216415->0.0005312163717) in Icarus Shim VPI!

and the bench took every line that starts with "Error" as a failed run. So
every trim row of tt gave no value.

## Cause

The line comes from the Icarus shim of d_cosim (ivlng.vpi, in ngspice's
`src/xspice/verilog/vpi.c`, read for this note). The logic only runs at
events of its inputs. When ngspice rejects the step in which an input crossed
its threshold, the retry can place the crossing a little earlier; the shim has
already run the logic to the first estimate and cannot go back, so it prints
the line, waits until ngspice catches up, and applies the input at its own
later time. It does not stop the run. The shift here was 43 ps.

## Fix

The bench's log reader (`log_problems` in `lectro/simulate.py`) parses the
shim's line and fails the run only when the shift is longer than 0.5 ns, the
wrapper's own output delay; the logic's inputs are at least 20 ns apart, so a
shorter shift changes nothing that the logic decides. Every other error line
still fails the run, and a shim line whose times can't be read fails too.
Cases in `tests/cases/shim_reversal_*.log` cover the three outcomes.
