# Misfire of the drawn comparator at -20 C

In the CI run of commit 8883a0a the oscillator ran at 56 to 80 MHz in the
fast range, and at 0.4 to 68 MHz in the slow range, at -20 C and 1.8 or
1.98 V at tt and at the fast corner, and the comparator bench read delays of
-287 to -455 ns at -20 C and 1.98 V: the comparator fired a few nanoseconds
after its phase rose. On the schematic it had not.

The bench's deck at tt, -20 C and 1.98 V, rerun with the extracted cell and
its internal nodes written out, showed why. While zeroing, o2 sits near the
output stage's trip level, and in the extracted cell at -20 C d3 rested high
(1.84 V), which reads "crossed". After the plate joined the sense node, o2
rose and d3 fell, but at 5 ns d3 was still at 0.36 V, and the arming delay,
shortest at -20 C and 1.98 V, had already enabled the output. Only the race
between the arming delay and the wiring's load on o2 and d3 had kept the
schematic clean.

d3 is now held low by an NMOS on the arming delay's own node, from the end
of the compare phase until the output is armed, so the zero state reads
"not crossed" whatever o2 does. The rerun of the comparator bench on commit
4c52e96 (extracted, every corner) gives delays of 15.5 to 23.4 ns at every
condition, with no misfire. The same NMOS holds d3 while the bias is off,
which the PMOS that held it high did before.
