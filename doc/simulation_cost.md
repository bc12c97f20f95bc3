# Simulation cost

Nearly all of the sign-off's CPU goes to transients of the whole oscillator,
536 MOSFETs with the logic in d_cosim, at gear and reltol 1e-4. A fast
period costs about 1400 time points, and a time point about 20 ms. The
logic's bridges are not the cost: at equal accuracy a variant without them
takes as many time points (see "Tools: what is known to work and to fail
here", section "Simulation cost of the whole oscillator").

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
codes, each from enable with its own start-up window (five nominal periods,
two of them dropped while vref settles) and then two periods for each
further code. The eight runs go four at a time, slow range first because
its runs are the longest. Across the joins the steps between codes
continue smoothly (at tt within 0.005 points of their neighbours), so the
first code of a run is measured as it would be in the middle of one. The
split costs about 13% more CPU than one run per range (76 periods against
67), and it keeps every ngspice run near four minutes.

The drift bench runs its 24 transients in three groups, four at a time:
the reset code of both ranges, then the best-code guess and its neighbours
(up to six runs), then the eight conditions of each range (16 runs).

| bench | runs per corner | at once | longest run (CPU) | bench wall time, 4 free cores |
|---|---|---|---|---|
| trim | 8 | 4 | 297 s (fast corner) | 476 s at tt, 387 s at slow, 616 s at fast |
| drift | 24 | 4 | 51 s | 324 s at tt, 295 s at slow, 455 s at fast |

Each of these benches starts at most four ngspice processes at once, one
thread each. signoff runs the corners side by side, so trim and drift at
three corners can hold up to 24 ngspice processes on the CI's 8 cores if
they meet. That stretches their wall time, not their CPU, so the `minutes` of both
benches leave room for it (40 for trim and 30 for drift, against 115
before).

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
| trim, CPU | 7641 s | 6660 s | 9304 s | `* cpu` lines of the command log |
| drift, CPU | 4964 s | 4606 s | 6301 s | `* cpu` lines of the command log |
| osc, elapsed | 923 s | 827 s | 1144 s | ngspice's total elapsed time |
| latch, elapsed | 25 s | 28 s | 28 s | ngspice's total elapsed time |

Trim and drift cost about 4.5 times what they cost on the first cut's
netlists in the table above. How much of that is the denser matrix of the
extracted cell, how much the 126 hold devices, and how much the slowdown of
CPU time on a machine holding three processes a core, was not separated.
The other benches' own times were not read from this run. Nothing is left
of the budget for the model bench, the logic flow and two more faults until
the cost per time point comes down; the first things to measure are the
extracted cell's coupling capacitors below a threshold taken to ground, and
the hold devices' share.
