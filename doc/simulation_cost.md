# Simulation cost

Nearly all of the sign-off's CPU goes to transients of the whole oscillator,
536 MOSFETs with the logic in d_cosim, at gear and reltol 1e-4. A fast
period costs about 1400 time points, and a time point about 20 ms. The
logic's bridges are not the cost: at equal accuracy a variant without them
takes as many time points (see "Tools: what is known to work and to fail
here", section "Simulation cost of the whole oscillator").

## Summary

The budget is 60 minutes on 8 cores for the whole of `.ci/run`. The CI run
of commit 167784b took 5745 s (96 minutes), under the two-hour limit of a CI
run but not within the budget. Most of it is the whole-oscillator transients
of the trim, drift and model benches at three corners, and the run ended
with the range bench at the fast corner alone on the machine for its last
ten minutes and the faults after it.

With the auto-zeroed comparator a fast period of the whole oscillator takes
about 1030 time points, four fifths of them within 5 ns of the two phase
edges, where the latch, both comparators' switches and the capacitor
discharge all move. The cost therefore follows the number of phase edges
simulated, not the length of a run. The trim bench writes each code at a
clk edge and spends three edges on it, and every command-bench run stops at
its last measured edge (section on the trim and drift benches below).

CPU of the command benches in that CI run, from their `* cpu total` lines
(the `signoff sim` runs of commit ba310a3, four or five benches side by
side, took 7 to 35% less):

| bench | tt | slow | fast |
|---|---|---|---|
| trim | 3991 s | 4092 s | 3915 s |
| drift | 3162 s | 3302 s | 2921 s |
| model | 1489 s | 1581 s | 1555 s |

The range bench at the fast corner, one 60 us transient, took about
23 minutes, over the 15 minutes that one ngspice run may take.

The CI run of commit e35ae05, in a fresh clone with an empty HOME, changed
no circuit, bench or setting and took 7388 s (123 minutes), over the
two-hour limit of a CI run. Every command bench took 33 to 45% more CPU than
in the run of 167784b, so that machine ran each ngspice run slower, and the
range bench at the fast corner again took about 22 minutes on its own at the
end. Its `* cpu total` lines:

| bench | tt | slow | fast |
|---|---|---|---|
| trim | 5682 s | 5729 s | 5511 s |
| drift | 4165 s | 4371 s | 3930 s |
| model | 2302 s | 2261 s | 2213 s |

Levers already tried and their results are in the sections below and on the
simulation settings page. reltol 3e-4 under-resolves the trim steps, bypass
moved one drift condition by 0.0212%, and KLU moved the clock swing. Those
left are the range bench, one 60 us run a corner that starts last, which
could run its two changes of range side by side, and the number of ngspice
runs a core holds while trim and drift run.

## CPU time per bench and corner

CPU seconds (user and system) of one `signoff sim` run of each bench at
each corner, at the settings in use (Simulation settings page). The runs
are those named there. Each was measured around the whole `signoff sim`
call, so it includes signoff's own work. The command benches also print
the CPU time of each of their ngspice runs (`* cpu NAME: S s`) in their
log. A bench runs only at the corners that its rows name, so the current
bench runs at tt alone and the switch bench at slow alone (at -20 and
85 C); "no row" marks the others.

| bench | tt | slow | fast | runs |
|---|---|---|---|---|
| osc | 119 | 107 | 139 | bp |
| trim | 1586 | 1386 | 2128 | bp |
| drift | 1049 | 964 | 1439 | old |
| offset | 915 | 455 | 869 | old |
| current | 48 | no row | no row | final |
| startup | 66 | 61 | 91 | old |
| pulse | 105 | 102 | 136 | old |
| jitter | 3 | 4 | 3 | old |
| comparator | 6 | 6 | 6 | old |
| sense | 3 | 3 | 3 | old |
| switch | no row | 2 | no row | old |
| bias | 2 | 2 | 2 | old |
| latch | 30 | 30 | 29 | old |

The offset bench is 30 DC sweeps, one per mismatch sample, at every corner,
and its runs here took two samples at a time (`-j 2`). A run at tt with
signoff's default parallel samples took 955 s, close to the 915 s here.

## Structure of the trim and drift benches

The trim bench runs each range's 32 codes as four transients of eight
codes. Each starts from enable with the first code written while disabled,
drops two periods while vref settles and measures the third, as a
single-code run does. The further codes are written at clk edges by an
XSPICE state machine in the bench (`lectro/stepper.py`), clocked by both
edges of clk. A code is written at an edge, the half period in which the
write lands is dropped, and the whole period from the next edge to the one
after it of the same sense is measured. The next code is written at that
closing edge, so a code costs one and a half periods. The Python side
checks that every write follows the edge where it belongs and fails the
run otherwise.

Writes at fixed times had to leave room for two whole periods at the
slowest corner, 2.6 nominal periods a code, and the runs had to last long
enough for the slow corner as well. Now every run, single-code runs of the
drift and model benches included, ends as soon as its last code is
measured (`stop when` on the state machine's done output), and its stop
time is only a ceiling.

The drift bench runs its 22 transients in three groups: the reset code of
both ranges, then the best-code guess and its neighbour towards the target,
then the eight conditions of each range (16 runs).

## Critical path and budget

Summed over the table, one whole sign-off of the schematic costs 11,899 s
of CPU at the settings in use. Trim is 43% of it, drift 29% and offset
19%. Packed onto the CI's 8 cores that is 25 minutes, and the build and
the tests add about a minute.

The longest chain is the trim bench at one corner, two rounds of runs of
about four minutes, so 6 to 10 minutes when it has four cores to itself
and longer when it shares them. No chain comes near the packed time, so
the CI time is set by the total CPU and not by a critical path. Before the
split, each range's stepped transient was a single run, which from the
chunk runs at tt comes to about 13 minutes of one core for the fast range
and 15 for the slow one, and in CI it ran for 45 to 60 minutes when the
corners shared the machine.

The budget is 60 minutes on 8 cores, 28,800 core-seconds. The schematic
sign-off uses 11,899 of them (41%), which leaves 16,901 core-seconds
(35 minutes of the 8-core machine) for the extracted core, the model
bench, the logic flow and two more faults. Note the following when
spending it.

- The extracted core adds parasitic nodes to every whole-oscillator bench,
  and the drawn comparators to the offset bench, so these will cost more
  per time point. How much more is not measured yet. At twice today's
  cost, trim and drift alone would take about 8,552 core-seconds more.
- A fault reruns its row at every corner. A fault aimed at the latch or
  sense bench costs under 100 core-seconds, one on a trim row about
  5,100 core-seconds.
- The CPU times were measured on a machine shared with other work. Two runs
  of the trim bench at the fast corner that gave identical waveforms took
  1950 s and 2125 s, so a figure here is good to about 10%.

## The design as built: the CI run of commit 9ac1764

With the word drivers in their own block, a hold device on every switched
unit and the timing cell simulated as Magic's extraction (about 1,600
wiring capacitors among 278 nets, with R2's body capacitance), the whole
`.ci/run` in a fresh clone took 3961 s, over the 60-minute budget. The
command benches print each ngspice run's CPU time in their logs, and the
plain decks print their elapsed time, here on a machine running every
corner and configuration side by side:

| bench | tt | slow | fast | from |
|---|---|---|---|---|
| trim, CPU | 3820 s | 3330 s | 4652 s | `* cpu total` line of the command log |
| drift, CPU | 2482 s | 2303 s | 3150 s | `* cpu total` line of the command log |
| osc, elapsed | 923 s | 827 s | 1144 s | ngspice's total elapsed time |
| latch, elapsed | 25 s | 28 s | 28 s | ngspice's total elapsed time |

The trim and drift figures first given here (7641 s and so on) were twice
these, because the `* cpu total` line was added to the runs that it sums.
In this run trim and drift cost 2.2 to 2.4 times what they cost on the
first cut's netlists in the table above, and most of that is the shared
machine, not the circuit (next section).

## The design as built, one bench at a time

The same benches were run again on commit 87d2827, one `signoff sim` at a
time, on a machine that other work kept at a load of 8 to 10 on its 8
cores. Their figures equal the CI run's to the last printed digit, so they
simulated the same time points.

| bench at tt | CPU | first cut | CI run | run |
|---|---|---|---|---|
| osc | 171 s | 119 s | 923 s elapsed | `ngspice -b` of the bench's deck, `build/scratch/osc_base3` |
| trim | 2206 s | 1586 s | 3820 s | `signoff sim signoff/lectro.toml trim --corner tt -j 1 --out build/runs/base/trim-tt` |
| drift | 1656 s | 1049 s | 2482 s | `signoff sim signoff/lectro.toml drift --corner tt -j 1 --out build/runs/base/drift-tt` |
| startup | 102 s | 66 s | | `signoff sim signoff/lectro.toml startup --corner tt -j 1 --out build/runs/base/startup-tt` |
| pulse | 190 s | 105 s | | `signoff sim signoff/lectro.toml pulse --corner tt -j 1 --out build/runs/base/pulse-tt` |
| range | 417 s | no bench | | `signoff sim signoff/lectro.toml range --corner tt -j 1 --out build/runs/base/range-tt` |

The trim and drift figures are the sums of their `* cpu` lines, the others
were measured around the whole call (user and system), and osc is the
hand run of the next section, which differs from the bench's own deck only
in `.option acct`, a `.save` line and the raw file it writes.

The circuit itself costs 1.4 to 1.8 times the first cut's (trim 1.39,
osc 1.44, startup 1.55, drift 1.58, pulse 1.81). The CI run took another
1.5 to 1.7 times as much CPU for the same runs (trim 1.73, drift 1.50),
because it held about three ngspice processes a core, and on this machine
a run's CPU time grows with the load.

## What a time point of the whole oscillator costs

The oscillator bench's deck at tt was run by hand with `.option acct`
(ngspice's own statistics) from a copy of its `signoff sim` folder, with
the timing cell as built and with scratch variants of the extracted
netlist under `build/scratch`. The variants are not the design. They only
show where the cost sits. The three runs of each group ran side by side,
so the CPU times compare within a group and to about 10% across groups.
Points per period are the accepted time points between rising edges of
clk, in the fast range between 1.5 and 7 us and in the slow range
between 12 and 45 us.

| timing cell | fast period | points per fast period | points per slow period | time points (rejected) | Newton iterations | CPU | CPU per time point | group |
|---|---|---|---|---|---|---|---|---|
| as built (`osc_base3`) | 841.7 ns | 911 | 1484 | 21685 (5289) | 69416 | 171 s | 7.9 ms | A |
| couplings between nets removed (`osc_nocouple`) | 811.6 ns | 910 | 1480 | 21706 (5283) | 69470 | 144 s | 6.6 ms | A |
| couplings lumped to vss at both ends (`osc_lumped`) | 837.8 ns | 912 | 1482 | 21682 (5289) | 69374 | 167 s | 7.7 ms | A |
| 126 hold devices removed (`osc_nohold`) | 840.9 ns | 911 | 1485 | 21694 (5290) | 69422 | 148 s | 6.8 ms | B |
| both removed (`osc_nocouple_nohold`) | 810.8 ns | 910 | 1478 | 21773 (5338) | 69669 | 114 s | 5.2 ms | B |
| no capacitor at all, as the schematic (`osc_nocaps`) | 477.8 ns | 886 | 1419 | 29291 (7671) | 95528 | 196 s | 6.7 ms | B |

The extraction does not add time points. Every variant takes about 910
points a fast period and 1480 a slow one, and the schematic's 886 and 1419
are within 5% of that. The extracted cell's periods are longer, so the
same 45 us window holds fewer of them, and each of its time points costs
more. Without the couplings between nets a time point costs 16% less,
without the hold devices 14% less (across groups), and without both 34%
less. Lumping the couplings to vss costs as much as keeping
them, although the matrix then has the same non-zeros as without them
(20717 against 23389), so the cost is the capacitance on those nets and
not the fill of the matrix.

The matrix has 3904 equations, of which 664 MOSFETs bring five internal
nodes each (the kit's models set rbodymod and give every device drain and
source resistance). Removing the hold devices takes 630 equations away.
Of the as-built run's analysis time (`osc_base`), ngspice spent 57% loading the matrix (device
evaluation), 22% factoring it and 7% solving it, with 3.2 Newton
iterations a time point and a quarter of the time points rejected.

## Exact reductions of the extracted netlist

None is worth building. Magic already merges parallel capacitors (no two
of its 1623 join the same pair of nets), the body capacitors keep their
own corner scale and cannot be merged into a plain value, and only one
capacitor joins two static supplies (1.1 fF from vdd to vss). Lumping
couplings to a supply is neither exact nor cheaper (above).

## Budget of the design as built

The budget is 60 minutes on 8 cores, 28,800 core-seconds. An estimate of
the lectro configuration as built, from the runs above on cores that are
not shared, follows. Each whole-oscillator bench's tt figure is taken to
the slow and fast corners with the corner ratios of the CI run (trim,
drift, osc) or of the first cut (startup, pulse, range), and the benches
that were not rerun keep the first cut's figures.

| bench | tt | slow | fast | sum |
|---|---|---|---|---|
| trim | 2206 | 1923 | 2686 | 6816 |
| drift | 1656 | 1537 | 2102 | 5294 |
| range | 417 | 405 | 540 | 1362 |
| pulse | 190 | 185 | 246 | 621 |
| osc | 171 | 153 | 212 | 536 |
| startup | 102 | 94 | 141 | 337 |
| current | about 70 (the first cut's 48 s, scaled as osc) | no row | no row | 70 |
| offset and the six short benches | | | | 2370 |
| total | | | | about 17,400 |

That is 60% of the budget, 36 minutes of the 8-core machine, and leaves
about 11,400 core-seconds (24 minutes) for the timing and comparator
configurations, the build, the tests and the work to come, provided the
runs do not share cores. CI runs every corner and configuration side by
side, about three ngspice processes a core, and at that load the same
runs took 1.5 to 1.7 times the CPU (section above). At that rate the
present work alone fills the budget, which is what the CI run of commit
9ac1764 showed. The cheapest lever left is therefore not in the netlist
but in how many runs share a core, which was not tried.

## The CI run of commit a38f7ba

The drawn comparator's extraction went into every whole-oscillator bench,
the fast-range single runs grew from 3.4 to 3.7 nominal periods, and the
trim and drift benches were cut from four to three ngspice runs at once.
The whole `.ci/run` in a fresh clone took 3541 s. From the command logs
(`* cpu total`) and ngspice's own elapsed time:

| bench | tt | slow | fast | from |
|---|---|---|---|---|
| trim, CPU | 3286 s | 2967 s | 3957 s | `* cpu total` line of the command log |
| drift, CPU | 2482 s | 2177 s | 2882 s | `* cpu total` line of the command log |
| osc, elapsed | 667 s | 589 s | 774 s | ngspice's total elapsed time |
| latch, elapsed | 29 s | 25 s | 26 s | ngspice's total elapsed time |

Against the CI run of commit 9ac1764, trim took 14% less CPU and drift 8%
less at the fast corner, although the drawn comparator and the longer
single runs add work, so three runs at once shared the cores better than
four. The run ended with the range bench at the fast corner, one 60 us
transient, running alone for its last minutes. The next run, of commit
bf2c725 (same circuits, the range bench's post-processing changed), took
3589 s, 11 s within the budget, with the range bench at all three corners
running last.

Nothing of the 60 minutes is left for the model bench, the logic's flow and
two more faults. Before they go in, the CI's work must shrink. The levers
that are known, none tried yet:

- The range bench is one run per corner that starts late and ends last.
  Its two changes of range can run as two transients side by side.
- The drift bench spends 6 of its 24 runs a corner finding the best code
  again, which the trim bench has already measured at the same corner.
- The offset bench's 90 sweeps take 0.1 mV steps over 30 mV, and the
  crossing could be found with fewer points.
- signoff runs the three configurations and all corners side by side, so
  the machine holds two to three ngspice processes a core through most of
  the run, and each run's CPU grows with that load.

## The CI run of commit 7881a9a: model, logic, flow and four faults

The model bench, the logic's bench, the flow and two more faults went in,
with three changes that pay for them:

- The offset decks sweep in 1 mV steps and then in 0.1 mV steps over 3 mV
  around each crossing, on the same grid as before, which left every
  sample's offset unchanged (Simulation settings page, section on offset
  sweeps) and took a sample from about 55 to 104 s of CI time to 11 to 14 s.
- The command benches start two ngspice runs at once instead of three.
- `.ci/run` gives the oscillator's configuration five jobs at once (`-j 5`).

The whole `.ci/run` in a fresh clone took 3543 s and ended SIGNOFF FAIL on
rows of the model that were new in that commit (the next section). CPU of
the command benches from their `* cpu total` lines:

| bench | tt | slow | fast |
|---|---|---|---|
| trim | 2469 s | 2161 s | 3163 s |
| drift | 1732 s | 1510 s | 2219 s |
| model | 824 s | 786 s | 952 s |

Against the CI run of commit a38f7ba, trim took 20 to 27% less CPU and drift
about 30% less, with fewer runs sharing each core. The benches are started
in the order of the specification's rows, not of the `[[bench]]` list, so
the range bench started last, at about 45 minutes, and ran until 49
minutes. The faults ran after every row, side by side, and the one planted
in the divider (the model bench at tt alone, two runs at once) took 598 s of
the 3543.

A run of commit 475692b with six jobs at once (`-j 6`) was stopped after 39
minutes: the three trim and three drift benches had held twelve ngspice runs
on the eight cores from the start, and at 39 minutes one of each was still
running and the model bench had not started. The configuration keeps five
jobs at once.

## The CI run of commit 2a85dad

The whole `.ci/run` in a fresh clone took 4076 s, 476 s over the budget, and
exited 0 (lectro SIGNOFF OPEN, both drawn cells SIGNOFF PASS, faults 4 of 4).
Its figures equal those of the run of commit 7881a9a wherever the benches did
not change. The command benches' CPU, from their `* cpu total` lines:

| bench | tt | slow | fast |
|---|---|---|---|
| model | 1013 s | 964 s | 1299 s |

The benches ran in the same order as in the run of 7881a9a, and this run was
slower throughout: at 28 minutes no trim or drift bench had finished, where
three had by 24 minutes in that run. The range bench again started last, at
about 50 minutes, and the faults took 336 s after it (the model bench alone at
tt, with four runs at once on the idle machine, against 598 s with two). The
levers left are the start of the range bench, which follows the order of the
specification's rows, and the runs that share the cores while trim and drift
run; none is taken yet.

## The auto-zeroed comparator

Each comparator now switches at every phase edge: its feedback and hold
switches, its plate switches, its arming delay and its decision gates. A
fast-range transient of the whole oscillator at tt, 3 us from enable with the
schematic comparator, took 4,908 time points and 161 s of one core, where the
continuous-time comparator took 3,621 time points and 86 s for 5 us of the
same deck. Most of the added points fall within a few nanoseconds of each
phase edge (scratch decks of this work, not kept). An earlier version that
spread its switching over a 40 ns delay line cost about 7,800 points in the
same 3 us; the switches now act at the compare edge in order of logic depth,
with one arming delay.

The CI run of commit 8883a0a took 123 minutes to the end of the oscillator's
rows and was stopped in its faults, against the 60-minute budget. Its
comparator misfired at -20 C (failure note on the cold misfire), and the runs
in which the oscillator then ran at tens of megahertz were the costliest of
the drift bench (760 s against about 250 s). The trim bench at the fast
corner took 71 minutes, and the drift bench at the fast corner, the longest
chain, only started 47 minutes in, because five jobs at once start the
benches in the order of the rows. Three changes follow, none yet measured in
a whole CI run:

- seven jobs at once, so that every corner of the trim and drift benches
  starts within the first ten minutes;
- up to four ngspice runs a command bench while the machine has cores to
  spare, which it has in the last half hour of the run;
- the drift bench's trim search runs the guess and its neighbour towards the
  target only, which finds the same code as the guess and both neighbours.

With the misfire gone the drift runs at -20 C cost what the others do. The
run time of the next CI run is what tells whether the 120-minute limit of a
CI run is safe; the 60-minute budget is not met.

## KLU and the CI run of commit 6a8399d

The CI run of commit e35ae05 took 7388 s here, and the CI run of commit
6829de3, which changed a comment only, did not finish within its 7200 s.
This machine's throughput falls as runs are added: eight copies of one
fast-range single-code run at once took 200 to 230 s of CPU each, against
147 s for the same run alone (scratch runs on the netlists of a
`signoff sim` folder at tt). Commit 6a8399d gives the whole-oscillator runs
of the trim, drift and model benches, and the range bench, the KLU solver,
which took 96 s on that run alone (simulation settings page, section on
KLU).

The CI run of commit 6a8399d, in a fresh clone with an empty HOME, is not a
clean measure of the budget: the baseline runs of the KLU comparison shared
the machine with it throughout. They were started at nice 19, but the runs
that their benches started from worker threads ran at nice 0, so the CI run
held 11 to 13 ngspice runs and the baselines another 6 to 17 for most of
its time. CPU of the command benches from their `* cpu total` lines:

| bench | tt | slow | fast | against the run of e35ae05 |
|---|---|---|---|---|
| trim | 4153 s | 4237 s | 4035 s | 26 to 27% less |
| drift | 3244 s | 3296 s | 3002 s | 22 to 25% less |
| model | 1860 s | 1877 s | 1868 s | 16 to 19% less |

The whole `.ci/run` took 9000 s, 6558 s of it for the oscillator's rows and
2407 s for its four faults (6846 s and 518 s in the run of e35ae05); the
faults ran while the baselines held most of the machine. The range bench
started about 80 minutes in, beside the model benches and the baselines,
and at the fast corner its one ngspice run had used 22.6 minutes of CPU
when signoff stopped it at the 30 minutes that it gives a plain deck, so
both range rows were not measured and the oscillator's configuration ended
SIGNOFF FAIL. Its runs at tt and slow gave the same waveforms as the same
deck run on its own.

The range deck now runs as a command bench (`python3 -m lectro.range_change`)
with the same header, netlist and logic as the other whole-oscillator runs
and a time-out of 60 minutes. Its one transient a corner is unchanged, so
it is still one ngspice run of about 22 minutes at the fast corner without
KLU, over the 15 minutes that one run may take; splitting its two changes
of range into two transients side by side is the lever left for that. This
run says nothing about the 60-minute budget, and whether a CI run on a
machine of its own now ends within it is not yet measured.

A `signoff sim` run of the range command bench at tt (commit d63f0b1,
`build/runs/cmd2/range-tt`) wrote the same waveform, byte for byte, as the
deck in the CI run of 6a8399d, and gave 381.674 ns and 0 periods. Its one
ngspice run took about 21 minutes with one other run on the machine, so
with KLU the range bench's runs are still over the 15 minutes that one run
may take, at tt as well as at the fast corner.
