LECTRO as built
===============

This page gives the design as it stands in the circuits, where it departs
from the architecture plan. Everything not named here is as in the plan
(two alternating timing capacitors, a shared R1 of res_high_po, an R2 of
res_generic_po per side, a transmission zero at the sense node, two
comparators, a beta-multiplier bias, a resistive threshold, an SR latch).

Timing network
--------------

R1 is four segments of res_high_po, 1 um wide and 400 um long (about
520 kOhm at 27 C), from ``vdd`` to ``x``. Each R2 is eight segments of
res_generic_po, 1 um wide, 2900 um in all, then a range segment of 960 um
(three strips of 320 um) that a 12 um NMOS shorts in the slow range. The
fast range therefore runs with a longer R2 (a smaller ``a``), because its
Cp, delay and body-capacitance terms need more of the zero to cancel. The
segment's length sets the fast range's linear temperature term. It was set
by minimax over the three corners on the drawn cells (record of drift_fast
attempts, attempt 5), which took it from 500 um to 960 um and the fast
array up by about a third.

The kit's res_generic_po model has no body capacitance, and R2 carries
about 0.84 pF of it per side in the fast range (0.217 fF/um of area and edges, Magic's sky130A
values). The schematic leaves it out, so that it matches the layout, and
``circuits/body_capacitance.py`` adds it, half of each segment at either end
and scaled by the kit's capacitor corner, to the netlist that is simulated:
the schematic until the cell is drawn, Magic's extraction after. res_high_po
carries its own in the kit's model.

Capacitor arrays
----------------

Each side has a base capacitor of four equal units (about 2.2 pF), a range
capacitor of sixteen (about 26 pF, switched in by ``rng``), and two banks of
31 trim units, one for each range. Every switched unit has its bottom plate
(metal3) on ``vss`` and its switch between its top plate and ``ya`` or
``yb``, and a 0.42 um hold NMOS keeps an open top plate at ``vss``. An open
unit then adds only a switch junction to the capacitor top, and its metal3
plate's capacitance to the substrate is shorted. The fast bank is used only
in the fast range and the slow bank only in the slow range; the other bank's
switches are open.

The unit sizes are not a geometric series. The half period of each range is
not proportional to the array capacitance: the sense node charging through
R1, R2's body capacitance and the comparator and latch delay add a part that
does not scale, and in the fast range it bends the curve. We take the half
period at tt as the least-squares cubic through whole-oscillator runs at
codes 0, 8, 17, 24 and 31 (the refit bench of ``benches/design.toml``) and
size unit i so that every code step moves it by the same 1.46%. A parabola
through three of the runs missed the others by 0.37 ns, which showed as
steps 0.02 points larger at both ends of the code range. The slow bank has
its own sizes, because the fixed part is diluted eight times more there.

Code 17 is not centred on target at tt. The fast process corner with low R
and C runs about 27% fast and the slow one about 15% slow, and the steps are
about 6% smaller at the slow corner and 4% smaller at the fast corner than at
tt. We size code 17 1.07 steps slow in the fast range and 1.13 steps slow in
the slow range, which puts the middle of the two corners' best codes at 15.5.
The fast range spans about 29 codes between its corners and the slow range
about 28.6, which leaves about one code in hand at each end.

Logic
-----

``lectro_ctrl`` holds a 5-bit register for each range (reset code 17). Its
decoder is one thermometer table per range: 31 minus the code units are
switched in, so code 31 is the fastest. Its outputs are ``rng``,
``tf[30:0]`` (fast bank) and ``ts[30:0]`` (slow bank); each reaches its
switch gates through a buffer of two inverters on ``vdd`` in the driver
block ``lectro_drivers``, shared by both sides. The inner inverter gives the
complement that drives the hold devices, the outer one the switches. The
drivers sit outside the drawn timing cell, which holds only resistors,
capacitors and switches. ``rng`` loads ``range`` asynchronously while
``en`` is low and through two flops on ``clk`` while running; ``rst_n``
clears it.

Comparator
----------

A pfet_01v8_lvt pair of 40/1.5 um (60 um2 per device) on res_high_po loads
of about 70 kOhm (four series segments each, so that the layout can
interleave them), a PMOS gain stage of 12/2 um with a 6/6 um NMOS mirror load
and a clamp on its output, an NMOS gain stage and two inverters. The second
stage and mirror are large because they are referred to the input through a
first-stage gain of only about 2.2, and they set a third of the offset. The
first stage takes 4 uA and the comparator about 11.5 uA in all, from a 2 uA
reference sunk by the bias block. The loads are kept small so that the
sense-side device stays out of triode while its sense node idles at 0 V;
otherwise its gate-drain capacitance lands on the sense node and grows with
temperature. A detector on the reference mirror holds the output high, and
the clamp off, while no bias current flows. A second, fast detector compares
the current of the reference line with the current that ``bias_tap``
remembers on a MOS capacitor, so that a short drop of the bias (``en`` low
for 50 ns) also holds the output until the second-stage mirror has
recovered.

The comparator is drawn as one cell (``layout/lectro_comparator.tcl``) with
its input pair, second-stage pair and mirror each in a two-row common
centroid with dummies at the ends, and its loads interleaved. The top level
places it twice, mirrored, beside the R2 ends of the timing cell. The
oscillator's configuration simulates its extraction. Its wiring slows it
(about 38 ns against 28.5 ns on the schematic at tt), and the units and the
range segment are set with that delay in place.

Latch
-----

A NAND SR latch preset to phase A while the internal enable is low. Phase
drivers are break-before-make with about 1 ns of dead time. ``clk`` is phase
A gated by an internal enable that cannot fall within about 40 ns after a
``clk`` rising edge and cannot rise within about 40 ns after a falling edge.
When ``en`` falls in the middle of a charge, ``clk`` falls with it, so a
high pulse can be cut to whatever part of the half period had passed.

Working point
-------------

Threshold k = 8/25 = 0.32 from a divider of identical res_high_po units
(about 900 kOhm, 2 uA). Charge switches are 14 um NMOS (about 150 to 180 Ohm
at the slow corner, -20 and 85 C). The bias sinks about 2 uA into each
comparator.
