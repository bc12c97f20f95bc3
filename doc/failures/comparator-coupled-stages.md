# Capacitively coupled gain stages

The first plan for the auto-zeroed comparator coupled each of three gain
stages to the next through its own capacitor, each stage zeroed by its own
feedback switch. Before the crossing every stage rails, so each coupled gate
is pushed up to about 1.7 V or down to 0 V, and stays there for the whole
half period (3.3 us in the slow range). The next feedback switch is then off
with 1.7 V across it, and at 85 C its leakage moves the stored level by tens
of millivolts, a threshold error divided only by the first stage's gain. A
railed stage also has to slew back from the rail, which made the comparator
slow (the design review measured 47 to 53 ns).

The fix was to keep the stages after the first DC-coupled and to limit each
stage's swing with a diode load, so that before the crossing every output
rests a few tenths of a volt from its zero level. The second stage then
stores its own offset by a unity-gain loop around its input instead of a
second coupling capacitor.
