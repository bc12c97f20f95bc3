Design review
=============

The plan was reviewed before any circuit was drawn, and again after the
design departed from it (separate trim banks for the two ranges, R2 body
capacitance, the latch's enable guard). Each review was given only the
specification and the plan, and reported faults with a worked failing case.
The tables below keep each finding, the fix taken or the reason for none, and
the test or run that covers it. "Open" means the fix is not built yet and the
item stands in the pending list.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - A pfet_01v8 input pair needs about 1.76 V on its common source at
       ss, -20 C, 1.62 V, above the supply, so the tail collapses.
     - Input pair and signal-path PMOS are pfet_01v8_lvt with the pair's bulk
       on its common source.
     - Row ``comparator_headroom`` (comparator bench, every corner);
       ``clock_runs`` at every corner.
   * - DR-2
     - high
     - The idle sense node sits at 0 V, and its capacitance Cp adds about 11%
       to the half period and moves the drift.
     - Period taken from the whole R1, Cp, R2, C network. Trim units sized
       from a half-period model P = A*C + B fitted to the whole oscillator.
     - Row ``sense_cp`` (sense bench, every corner); ``untrimmed_fast``.
   * - DR-3
     - high
     - Compensation set at tt does not hold at the slow corner, where the
       resistors shift ``a``.
     - R2 split into a main part and a range segment, so each range has its
       own ``a``. Minimax over the three corners is not done yet.
     - ``drift_fast``, ``drift_slow`` at every corner.
   * - DR-4
     - high
     - The plan conceded trim reach at the corners from RC-only arithmetic.
     - Reach kept as a design target.
     - ``trim_reach_fast``, ``trim_reach_slow`` at every corner.
   * - DR-5
     - high
     - A thermometer coarse bank with a binary fine bank spans only 19.2%
       down.
     - Reset code 17, 31 thermometer units per range with sizes that give
       equal period steps, a decoder table per range.
     - ``trim_span_*``, ``trim_step_*`` at every corner.
   * - DR-6
     - medium
     - Series resistance of a switch in the R1 path is multiplied by the zero.
     - Charge switches of 14 um NMOS, at most 260 Ohm at the slow corner hot
       and cold. The range switches capacitor units and an R2 segment, never
       R1. Switch gates are driven by inverters on ``vdd``.
     - Row ``charge_switch_ron`` (switch bench, slow corner, -20 and 85 C).
   * - DR-7
     - medium
     - A first stage swinging 0.5 V takes about 28 ns on the 0.45 mV/ns ramp
       and its delay moves with supply.
     - First stage on resistor loads with about 0.2 V of swing.
     - Row ``comparator_delay`` (comparator bench). Open: 19 to 22 ns
       against 12 ns after three attempts; the best candidate (12.4 to
       14.4 ns) left the offset at its limit and was not adopted.
   * - DR-8
     - medium
     - A range change while disabled is missed, and ``en`` falling just after
       an edge sends a runt out.
     - The logic loads ``range`` directly while ``en`` is low. The latch's
       internal enable cannot change within about 40 ns of a ``clk`` edge.
     - Rows ``clk_pulse_en_drop`` and ``clk_pulse_range_change`` (pulse
       bench); ``startup_edge`` with a range change while disabled.
   * - DR-9
     - medium
     - The working point did not close and sat on the floor of the untrimmed
       row.
     - Working point solved by simulation of the whole oscillator.
     - ``untrimmed_fast``.
   * - DR-10
     - medium
     - Offset and noise were optimistic for small input devices.
     - Input devices of 60 um2 (40/1.5 um lvt).
     - ``offset_a``, ``offset_b`` at every corner; ``jitter`` (stretch).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S-1
     - high
     - res_generic_po has no body capacitance in the kit's model. R2 carries
       about 0.35 pF of it, discharged every cycle, which slows the fast
       range by tens of percent if left out.
     - Every R2 segment carries the kit's poly-to-substrate capacitor at both
       ends, and the array was sized with it. Whether extraction keeps it is
       open until the layout exists.
     - ``untrimmed_fast``; row ``sense_cp``. Extraction: open.
   * - S-2
     - high
     - The rows that the specification states on extracted transistors
       (``untrimmed_fast``, ``drift_fast``, ``offset_a``, ``offset_b``) pass
       on the schematic, which can hide a few percent of layout capacitance.
     - These rows are judged on the schematic for now and stand open until
       the comparators and timing network are drawn and extracted.
     - Pending list.
   * - S-3
     - high
     - One set of trim units multiplied by eight cannot meet span and step in
       both ranges, because t_p and t_d dilute the fast range's steps.
     - Separate fast and slow banks, each sized from its own range's
       half-period model.
     - ``trim_span_*``, ``trim_step_*`` in both ranges at every corner.

Review of the design as built
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R-1
     - high
     - At ff with low R and C the RC part falls to about 0.78 of nominal, and
       code 0 lengthens the period only by 1.269, so neither range reaches
       within 1% at the fast corner. The units also lose their ratio to the
       base at the capacitor corners through the MIM edge term.
     - Code 17 is centred 2.35 steps (fast range) and 1.6 steps (slow
       range) slow of target at tt. At the fast corner code 1 and code 0 then
       land 0.43% and 0.51% from target, and at the slow corner code 30 lands
       within 0.25% in both ranges (attempt 2 of the trim-reach record). The
       units are still sized without the edge term; the steps stay at 1.41
       to 1.44%.
     - ``trim_reach_fast``, ``trim_reach_slow`` at the fast corner.
   * - R-2
     - medium
     - At ss with high R the two resistor types shift in opposite directions
       through their widths, and slow-range drift reaches about 0.75% at
       -20 C from the resistors alone, over its 0.65% share.
     - Wider resistors and ``a`` solved for the three corners. Not done: the
       CI run named in the README measured 0.86% at the slow corner (code
       30), inside the 1.0% row, so the finding stands as a margin concern.
     - ``drift_slow`` at the slow corner.
   * - R-3
     - medium
     - The open range capacitor and slow bank hang about 21,000 um2 of
       floating metal3 bottom plate on ``ya``, whose capacitance to the
       substrate the MIM model leaves out, about 0.25 pF per side after
       extraction.
     - Switch on the top plate with the bottom plate tied to ``vss``, or add
       the plate capacitance to the schematic. Open until the layout.
     - Extracted against schematic fast period, ``untrimmed_fast`` extracted.
   * - R-4
     - low
     - While the threshold and comparators start, short half periods can send
       short ``clk`` pulses.
     - The comparator holds its output inactive while unbiased, so the latch
       stays in phase A until a real crossing. A 14.6 ns pulse seen after
       enable at tt in the first cut is gone.
     - Rows ``comparator_idle_out``, ``clk_pulse_en_drop`` and
       ``clk_pulse_range_change``.

Checked and found sound in the last review: supply current (about 31 uA
estimated), charge and range switch resistance, step and span at tt, the
fast range's resistor and delay terms (0.55% or less at the three corners),
comparator input range at ss, and a trim write while running (one half
period between the old and new codes, never a runt). The review's estimate of
the CPU time of the longest run (a few minutes a corner) was not borne out:
with the logic in d_cosim the slow-range trim sweep takes far longer, as the
README's run times show.

Review of the first cut
-----------------------

The design as built was reviewed again for what layout, extraction, the
corners and mode changes will expose, and for the cost of its simulations.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV-1
     - high
     - CI took 4476 s on the schematic alone. Extraction, the model, four
       faults and the logic flow would take it past its 120-minute limit.
     - A budget of 60 minutes on 8 cores for CI, no ngspice run over 15
       minutes of one core, long transients split into runs that go side by
       side, and a cheaper setting only where every bench's figures move by
       at most 0.02% of the period at every corner.
     - The cost table and the settings comparison in ``doc/``; the CI time
       in the README: 3589 s with both drawn cells extracted in the
       oscillator. Open: the design as built (drivers, hold devices and
       the extracted cells) costs 1.4 to 1.8 times the first cut per
       bench, CI's sharing of cores adds to every run, and nothing of the
       budget is left for the model, the logic's flow and two more faults
       until the benches' work shrinks (simulation cost page).
   * - RV-2
     - high
     - Switched MIM units with the switch on the metal3 bottom plate hang
       about 0.4 pF of floating plate on ``ya`` at code 17, which takes the
       fast range below its untrimmed floor and its spans below 20%.
     - Bottom plates on ``vss``, switch between the top plate and
       ``ya``/``yb``, open top plates held at ``vss`` by a hold device on
       the complement word. Units refitted with the new netlist.
     - ``untrimmed_fast``, ``trim_span_*``, ``trim_reach_*`` on the
       extracted timing cell at every corner; the range bench.
   * - RV-3
     - high
     - R2's body capacitance is in no simulated netlist once the cell is
       drawn, and the schematic's ``cap_p2ps`` cards fail LVS and carry only
       the area term.
     - The schematic holds no body capacitance. ``circuits/body_capacitance.py``
       adds 0.217 fF/um (area and edges, Magic's sky130A values, scaled by
       the kit's capacitor corner) to what is simulated, the schematic
       before layout and Magic's extraction after it.
     - ``trim_reach_fast`` at the fast corner on the extracted cell; LVS of
       the timing cell (``signoff/lectro_timing.toml``). The body
       capacitance brings in the fast range's whole linear temperature term
       (about -0.018 %/C). The range segment, set again by minimax on the
       drawn cells (960 um), takes it out, but the drift still misses
       through the supply term (attempt 5 of the drift record, pending).
   * - RV-4
     - medium
     - Each 10 fF on a sense node costs about 0.63% of the fast period, and
       10 fF between ``xa`` and ``xb`` about 1%.
     - Comparators beside the R2 ends, sense terminals at the comparator
       side of the timing cell, a ``vss`` shield between the two sense
       routes. The undrawn top-level routes carry their floorplan estimate
       (5 fF each, no coupling). Magic finds 2.5 fF on each sense node
       inside the timing cell and none between them.
     - ``sense_cp`` and ``untrimmed_fast`` on the extracted netlist. The
       sense bench now sets the capacitor top so that ``xa`` sits at
       ``vref`` at every corner.
   * - RV-5
     - medium
     - The offset sigma is about 2.58 mV by the kit's constants, and a
       30-sample estimate with fresh draws after extraction fails the 3 mV
       row with 11 to 19% probability.
     - Second-stage pair 12/2 um and mirror 6/6 um. A sensitivity sweep of
       each matched device weighted by the kit's mismatch constants put the
       first cut at 2.87 mV (above the review's 2.58 mV) and the resized
       comparator at 2.21, 2.15 and 2.18 mV (tt, slow, fast). It costs
       delay: 28.6 ns against 20.5 ns at tt on the schematic, and 0.4 uA.
     - ``offset_a``, ``offset_b`` at every corner on the drawn
       comparator's extraction, which the oscillator's configuration now
       simulates, and the offset row of the comparator's own
       configuration. The drawn cell needed a fast drop detector first, so
       that a short enable drop no longer fires both comparators (clk runt
       failure note), and its wiring takes the delay to about 38 ns.
   * - RV-6
     - medium
     - Changing ``range`` from slow to fast while running drives the open
       plates below 0 V and shortens side B's half periods for
       microseconds.
     - Top-plate switching with held plates (RV-2), and a bench that
       changes the range both ways while running.
     - Rows ``range_change_pulse`` (at least 20 ns) and
       ``range_change_settle`` (at most 2 periods), range bench: 336 to
       501 ns and 0 periods at every corner in the CI run named in the
       README. The slow range's periods are counted until ``rng`` changes
       back, because at the slow corner only two of them end before the
       range pin does.
   * - RV-7
     - medium
     - The best codes run from 0 to 30 of 31, so nothing is left for layout
       or mismatch.
     - Steps of 1.475%, the half period taken as the least-squares cubic
       through five runs on the drawn cells, and code 17 centred between the
       corners' best codes from trim runs at all three corners (record of
       the spare-code attempts). The trim bench prints the codes to spare at
       each end.
     - Rows ``trim_spare_fast`` and ``trim_spare_slow`` at every corner,
       one code at the slow and fast corners. Open: the fast range's steps
       are 10% smaller at the slow corner and 2% larger at the fast corner
       than at tt, so its largest step at the fast corner misses 1.5% while
       its spans hold 20% at the slow corner (record of trim_step_fast
       attempts, pending).
   * - RV-8
     - low
     - ``make test`` stops on a fresh machine with no pytest.
     - The test target installs what it needs.
     - CI calls the README's test command in a clean clone with an empty
       HOME; ``make osc`` and ``make test`` were run that way.
   * - RV-9
     - low
     - The osc bench caps every step at 2 ns, so ``make osc`` takes about 10
       minutes.
     - A step cap of 10 ns, the longest within 0.02% of the 2 ns run at
       every corner (simulation settings page).
     - Run time of ``make osc``: 3 minutes 24 seconds (205 s of CPU) in a
       fresh clone, with the build of both drawn cells.

Review of the comparator path
-----------------------------

The drawn core and the model were reviewed as built, and the comparator
path was then planned again. The findings that this work acts on are kept
here; the rows named are in the oscillator's configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV-10
     - high
     - The continuous-time comparator takes 42.7 ns a half period at tt,
       because it fires only 14 to 18 mV past vref on a 0.33 to 0.51 mV/ns
       ramp. It carries 72% of the fast range's supply term, which no R2
       segment can cancel.
     - The auto-zeroed comparator below, 4.7 to 8.7 ns on the network's own
       ramp on its schematic, with a supply change under 0.8 ns.
     - Rows ``comparator_delay`` and ``comparator_delay_supply`` (comparator
       bench, the real network's ramp, every corner),
       ``drift_supply_fast`` (drift bench).
   * - RV-11
     - high
     - vref rises 22 to 30 mV at each switch closing, through the active
       comparator's input pair, and is still 0.2 to 2.9 mV off its level at
       the crossing.
     - No device of a comparator that is comparing sits on vref. The
       comparator that zeroes holds its plate there, and each comparator
       stores vref as its phase rises.
     - Row ``vref_freeze_spread`` (drift bench, vref at each phase edge
       against its level with the oscillator stopped, every corner).
   * - RV-12
     - high
     - An offset of 2.2 mV per comparator moves the slow range's drift by
       about 0.08 points per mV, past 1.0% on 18 to 35 of 100 parts.
     - Offset cancelled in each comparator's idle half period.
     - Rows ``offset_a_used`` and ``offset_b_used`` (1.0 mV, 30 samples),
       ``offset_systematic``. The drift-yield rows of the model are not
       built yet (pending).
   * - CP-1
     - high
     - A 12 ns delay alone leaves 0.66 to 0.71% of supply spread at the slow
       corner; the bench ramp was fixed at 0.45 mV/ns.
     - Budget on the delay's change between 1.62 and 1.98 V, on a ramp that
       follows the supply and the corner.
     - Row ``comparator_delay_supply``; ``drift_supply_fast``.
   * - CP-2
     - medium
     - A bound on vref at each corner's own condition passes 0.2 mV at tt
       while vref sits 0.6 mV high at both temperature ends.
     - The bound is on the spread over the drift grid, 0.15 mV.
     - Row ``vref_freeze_spread``.
   * - CP-3
     - high
     - A continuous-time comparator cannot buy 1.0 mV with area at 12 ns.
     - Cancellation in each comparator's idle half period.
     - Rows ``offset_a_used``, ``offset_b_used``.
   * - CP-4
     - high
     - A loop around the first stage alone leaves the second stage's offset;
       a comparator active while zeroing asserts set and reset together.
     - Both gain stages ahead of the decision store their offsets; the
       output is held inactive while zeroing and until armed.
     - Offset rows; ``comparator_early_out``; ``sense_cp``.

The changed plan (an auto-zeroed chain of three capacitively coupled
single-ended stages, each with its own feedback switch, and a delay line
that sequences the switches) was given to one fresh reviewer with the
specification. It worked the cases below, partly by hand and partly with
small ngspice decks of one comparator on the kit's models at tt, ss and ff
at both supply ends.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CP2-1
     - high
     - The stages rest at their trip levels while zeroing, below the
       decision inverter's trip, so the zero state reads "crossed". When the
       output is enabled 3 ns after the plate joins the sense node, ``out``
       fell for 0.35 ns at tt and 1.1 ns at ff (1.98 V), which swaps the
       latch back.
     - The decision is a NOR of the output stage and ``sense_on_n``, so it
       reads "not crossed" by construction until the plate has joined, and
       the output gate waits a further arming delay of about 8 ns.
     - Row ``comparator_early_out`` (lowest output level from the phase
       edge to the crossing, every corner).
   * - CP2-2
     - high
     - The first stage's gain is 124 to 130, not 30, so it lags the ramp by
       about ro·C = 100 ns and its output starts at the rail: 46.8 to
       52.5 ns of delay.
     - Every gain stage has a diode load that sets its gain (30 and about
       10) and holds its output within about 0.3 and 0.1 V of its zero level
       before the crossing.
     - Row ``comparator_delay``.
   * - CP2-3
     - high
     - The delay grows by 1.8 to 2.6 ns from 1.62 to 1.98 V, because the
       stage outputs rest at vdd and slew down from it.
     - Diode-limited swings from bias-derived levels; the last stage's
       rise is a current from the bias.
     - Row ``comparator_delay_supply``.
   * - CP2-4
     - high
     - The feedback switch's charge grows with vdd, 0.2 to 0.33 mV of
       offset change over the supply.
     - The second stage's stored level is taken after the feedback switch
       opens, and the feedback switch's dummy is sized (0.5 um against
       0.84 um) for no change of the stored offset with supply at tt.
     - Rows ``offset_systematic`` (offset bench without mismatch at both
       supply ends, -20 and 85 C), ``comparator_delay_supply``.
   * - CP2-5
     - medium
     - A slow-ramp offset bench reads the comparator's lag as offset.
     - The ramp is 0.02 mV/ns, where the lag reads as about 0.2 mV and is
       the same for every sample; the sigma rows are not moved by it.
     - Offset rows.
   * - CP2-6
     - medium
     - The plate of the comparator that starts comparing kicks vref by 1.2
       to 2.3 mV as it leaves.
     - A dummy of the same size on vref's side of the plate switch, which
       takes back the channel charge that leaves into vref when the plate
       floats.
     - Row ``vref_freeze_spread``.
   * - CP2-7
     - low
     - Every switching edge costs the whole oscillator small time steps;
       four sequences a period add about 240 points to 1,400.
     - The switches act at the compare edge ordered by logic depth, with one
       arming delay. A fast-range transient of the oscillator still takes
       about twice the time points of the continuous-time comparator (4,908
       against 2,300 in 3 us at tt); see the simulation cost page.
     - CI run time.

Found while the comparator was built, after the review:

* With each stage capacitively coupled, a railed stage pushes the next
  gate beyond its zero level for the whole half period (up to 3.3 us in the
  slow range), and the off feedback switch leaks it away at 85 C. The second
  and later stages are therefore DC-coupled, and the second stage stores its
  offset on its own input through a unity-gain loop while zeroing.
* With only the first stage's offset stored, the second-stage pair and
  mirror left 1.3 to 1.5 mV of sigma (30 and 24 samples at tt); with the
  second stage stored, 0.28 mV (24 samples).
* In the CI run of commit 8883a0a the drawn comparator misfired at -20 C
  (failure note on the cold misfire), because its zero state could read
  "crossed" and only the arming delay's race kept it quiet. The output
  stage's node is now held at "not crossed" until the output is armed, and
  the comparator bench's early-output row covers every corner at its own
  condition; the delay runs at -20 and 85 C show no misfire.
* The drawn cell's wiring adds about 12 ns to the comparator's delay (15.5
  to 23.4 ns extracted against 4.7 to 8.7 ns on the schematic), so
  ``comparator_delay`` and ``comparator_delay_supply`` miss on the
  extraction (pending).
