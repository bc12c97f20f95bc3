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

Each side has its own comparator, which zeroes while its side is held
discharged and compares while its side charges, so its phase (``phi_a`` or
``phi_b``) is a port. While zeroing, its input plate sits on ``vref`` and
each gain stage stores its own offset. When its phase rises it freezes the
threshold at the ``vref`` of that moment, and the plate then leaves ``vref``
and joins the sense node. No comparator that is comparing has any device on
``vref``, so the sense node's step no longer reaches the reference.

The first stage is an nfet_01v8 of 4/0.5 um on a 4 uA source, coupled to the
plate by a 200 fF MIM capacitor and closed on itself by a feedback switch
while zeroing. A diode of a 30th of its W/L sets its gain near 30 and holds
its output about 0.3 V above its zero level before the crossing, so it comes
back from there rather than from ``vdd``. The second stage is a
pfet_01v8_lvt pair of 2/0.5 um on a 3 uA tail with a mirror and a diode for
a gain of about 10. While zeroing, a switch closes the pair around its own
input ``m``, a 200 fF MIM capacitor, which then holds the level that balances
the pair against the first stage's zero level, with the pair's and mirror's
offsets in it. The output stage is an nfet_01v8 of 3/0.5 um on a 5 uA
source, which a switch turns on only once the output is armed. Against 5 uA
the stage trips a little above the second stage's zero level, so after the
crossing its input has only a short way to fall. An earlier 3 uA source,
always on, took about 9 ns more at the slow corner.

The switches act at the compare edge, ordered by logic depth: the feedback
and hold switches open first, the plate leaves ``vref`` one gate later and
joins the sense node two gates after that. The output is a NAND of the
compare enable, an arming delay of about 8 ns and the decision, which is held
at "not crossed" until the plate has joined. A detector on the reference
mirror keeps the comparator zeroing, with its output inactive, while no bias
current flows, and a second, fast detector does the same through a 50 ns
``en`` drop. The comparator draws about 13 uA with its share of the
reference.

The comparator is drawn as one cell (``layout/lectro_comparator.tcl``) with
its second-stage pair in a two-row common centroid with dummies and its
mirror matched. The top level places it twice, beside the R2 ends of the
timing cell.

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
