# comparator_delay: attempts

The design-review row holds the comparator's delay, from the sense node
crossing vref to its output at vdd/2 on a 0.45 mV/ns ramp, to at most 12 ns.
All runs are `signoff sim signoff/lectro.toml comparator --corner C`.

| attempt | change | tt | slow | fast |
|---|---|---|---|---|
| 1 | first cut: lvt pair on 80 kOhm resistor loads, PMOS pair second stage, NMOS third stage, two inverters | 23.2 ns | 21.7 ns | 21.6 ns |
| 1a | cascode on the input drains (tried, removed: slow 24.5 ns, and more input capacitance) | | 24.5 ns | |
| 2 | follower clamp on the second-stage output, standard-threshold inverter PMOS, real bias and threshold in the bench | 19.0 ns | 19.9 ns | 17.9 ns |

The delay is set by gain and bandwidth, not slewing: ten nanoseconds after the
crossing the input is only 4.5 mV past vref. The failure notes on the
comparator's delay and its output clamp give the waveforms. The delay moves
by 2 ns over the corners, which is what reaches the drift; its constant part
is trimmed out with the period.

## Attempt 3: clamped first-stage loads and a lighter second stage

Commit "Comparator: clamped first-stage loads for more gain, lighter second
stage, delay 13.4 ns at tt" holds the netlist; the commit after it returns to
the design of attempt 2. The first stage keeps resistor loads, now about
88 kOhm on a 5 uA tail, with a small lvt PMOS on each drain whose gate sits a
follower's drop below the common source, so the pair stays saturated while
the sense node rests at 0 V. Its gain of about 3.5 let the second stage
shrink to 4/0.5 um on a 6 uA tail. Runs are `signoff sim
signoff/lectro.toml comparator|offset|sense --corner C` on that commit:

| figure | tt | slow | fast |
|---|---|---|---|
| delay (attempt 2 in brackets) | 13.4 ns (20.5) | 14.4 ns (21.8) | 12.4 ns (19.2) |
| offset sigma A, B (30 samples) | 2.98, 2.88 mV | not run | 2.94, 2.86 mV |
| input capacitance at the crossing | 53 fF (34) | 44 fF (32) | 74 fF (48) |
| comparator current at balance | 14.7 uA (11.2) | 11.6 uA (8.8) | not read, see below |
| sense-node Cp | 313 fF | 332 fF | 294 fF |

Headroom and the idle output held at every corner. The current at the fast
corner's balanced operating point (34 uA) is the first inverter conducting
at exact balance, not a supply current. The whole oscillator's current was
not run.

It is not adopted. The delay is still over 12 ns at tt and slow, the offset
sits at its 3 mV limit with nothing to spare, and the two comparators would
add about 7 uA.

Two other first stages were tried and dropped on the way:

- NMOS diode loads cannot be biased. A 10/1 to 20/1 um lvt diode sits at
  0.40 to 0.55 V at 4 uA, while the common source is only 0.32 V (fast) to
  0.67 V (slow) with the sense node at 0 V, so the sense-side device is in
  triode at every corner.
- A cross-coupled lvt PMOS pair on the resistor loads raised the gain from
  2.6 to 3.8, and with a shrunk second stage gave 13.1 ns at tt, but the
  offset rose to 3.8 and 5.0 mV, because the pair's mismatch reaches the
  input through about 0.35 to 0.4 of the input pair's gm.

## Where the delay goes

On a variant close to attempt 3, at tt, about 3.5 ns is first-stage lag,
about 7 ns is the second stage carrying its output from the clamp to the
third stage's trip point (about 0.2 V at gm/C of about 3e9 /s), and about 2 ns
is the third stage and inverters. More first-stage gain alone lengthens the
lag; it pays only through a smaller second stage, which offset now caps. The
analysis points to more first-stage current (a 7 to 8 uA tail), which the
supply-current row leaves room for only if the second stage gives some back.
After three attempts the row stays unmet, with 19 to 22 ns in the design and
12.4 to 14.4 ns as the best figure of a candidate.

## Attempt 4: the auto-zeroed comparator

The continuous-time comparator was replaced by one that stores its offsets
while its side is discharged (architecture page, section Comparator). The
bench now drives the sense node through the timing network itself, fast range
at the reset code, so the ramp at the crossing follows the corner, the
temperature and the supply. On its schematic the prototype runs gave 6.6 ns
at tt, 8.5 ns at slow, and 4.7 to 7.4 ns at fast (the last `signoff sim`
runs of the comparator bench before the CI run, schematic comparator). The
figures of the drawn comparator are those of the CI run named on the pending
list and in the README.

## Attempt 5: a compact layout

The drawn cell of attempt 4 added about 12 ns to the schematic's delay.
Removing the extracted wiring capacitors of one net at a time from the
comparator bench's deck at tt (commit 249e46c, 19.06 ns as drawn) gave
14.5 ns without those of d1, 13.2 ns without d3's and 17.0 ns without o2's.
The layout was redrawn with the signal path in three rows of its own
(commit 1b05cdc). The wiring on d1 fell from 31 to 12.7 fF, on d3 from 17
to 8.4 fF and on o2 from 19 to 14.3 fF, and `signoff sim` of the comparator
bench gave 11.49 ns at tt, 14.90 ns at slow and 8.58 ns at fast.

## Attempt 6: the output stage's source at 5 uA, on only while armed

On attempt 5's extraction at slow, removing d3's wiring alone took the delay
from 14.9 to 11.2 ns, and removing o2's to 12.7 ns. Before the crossing o2
sits about 0.1 V above its zero level, which holds xa3 on, and after it o2
has to fall until xa3 sinks less than xl3 gives. Raising xl3 moves that
point up towards where o2 already is. Edited copies of the slow corner's
deck (xl3 switched off until armed in each) gave:

| xl3 | delay at slow |
|---|---|
| 3 uA | 14.81 ns |
| 4.5 uA | 10.02 ns |
| 5 uA | 8.59 ns |
| 6 uA | 6.06 ns |

A faster first stage (xl1 at 5 uA) made it slower (15.37 ns), and a 4 uA
second-stage tail gained only 0.2 ns and took the tail's headroom under
100 mV. An lvt NMOS in the crossed_n inverter gained 0.7 ns and was left
out.

xl3 is now 10/4 um (5 uA) behind a switch that is off until armed, so the
average current stays near what the 3 uA source drew before (commit with
this record). On the cell as drawn with it, `signoff sim
signoff/lectro.toml comparator` gave 5.77 ns at tt, 8.49 ns at slow and
3.00 ns at fast, which meets the row at every corner.
