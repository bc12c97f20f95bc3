# CI past its two-hour limit

## What was seen

The CI run of commit 249e46c did not finish within the 7200 s that a CI run
is given, so it printed no result. The rehearsal before it, on commit
8883a0a, had taken 123 minutes to the end of the oscillator's rows. There the
trim bench at the fast corner took 71 minutes and the drift bench at the fast
corner 76 minutes of wall time, and the last rows (the range bench) started
93 minutes in.

## Cause

The auto-zeroed comparator switches at every phase edge, and a fast period
of the whole oscillator now takes about 1030 time points, nearly all of them
within 5 ns of the two phase edges (a 4.5 us deck of the oscillator bench at
tt, commit 249e46c). The trim and drift benches were built for the cheaper
comparator. Each code of a stepped trim run was written at a fixed time and
given 2.6 nominal periods, enough for two whole periods at the slow corner,
and each single-code run had a fixed length of 3.7 nominal periods, sized
for the slow corner as well. At tt and fast much of that was simulated and
thrown away. The misfire at -20 C (its own failure note) made some drift
runs cost three times as much.

## Fix

The trim bench writes each code at a clk edge from an XSPICE state machine
in the bench and measures the period after it, one and a half periods a
code, and every whole-oscillator run of the command benches stops once its
last period is measured. The comparison against the old benches is on the
simulation settings page. What the next CI run took is in the README.

## Again: the CI run of commit 6829de3

### What was seen

The CI run of commit 6829de3, which changed a comment only, again did not
finish within 7200 s. The rehearsal of commit e35ae05, on the same circuits
and benches, had taken 7388 s in a fresh clone here (simulation cost page),
with every command bench taking 33 to 45% more CPU than in the run of
commit 167784b.

### Cause

Nearly all of the time is the whole-oscillator runs of the trim, drift and
model benches at three corners, and this machine's throughput falls as
runs are added: eight copies of one fast-range run at once took 200 to
230 s of CPU each, against 147 s for the same run alone. Each run also
holds 0.63 to 0.83 GB, so that more than twenty at once do not fit in the
machine's memory (a rerun of the benches here lost four runs to the
kernel's out-of-memory killer).

### Fix

The whole-oscillator runs of the trim, drift and model benches, and the
range bench, solve the matrix with KLU, which took a third less CPU on the
same run and moved its frequency by 0.00003%, and the command benches save
only the vectors that they read, which keeps a run nearer 0.63 GB. The
comparison that KLU had to pass is on the simulation settings page.

The CI run of commit 6a8399d, which shared the machine with the baseline
runs of that comparison, lost both range rows: the range bench at the fast
corner, one 60 us transient run as a plain deck, passed the 30 minutes that
signoff gives a plain deck. The range deck now runs as a command bench
under its own time-out of 60 minutes, with the same header, netlist and
logic as the other whole-oscillator runs (simulation cost page).

