# Timing arrays: switched bottom plates on the capacitor top

## What was seen

In the first cut every switched MIM unit (trim units and the range
capacitor) had its top plate on `ya` or `yb` and its switch on the metal3
bottom plate. An open unit then hangs its floating bottom plate on the
capacitor top through the unit itself. The kit's MIM model has no plate
capacitance, so the schematic never showed it, but Magic extracts metal3 to
substrate at 12.4 aF/um2 and 41 aF/um of edge. At code 17 that is about
0.4 pF per side in the fast range, mostly from the open range capacitor,
which takes the reset code below the 1.08 MHz floor of untrimmed_fast and
the fast spans below 20%. Changing the range while running made it worse:
the floating plates follow the discharge of `yb` below 0 V, and the range
switch conducts backwards when it opens.

## Cause

The switch was placed where an NMOS is easiest to drive, on the node that
idles at 0 V, without counting the plate that it leaves floating.

## Fix

Every switched unit now has its bottom plate on `vss`, where the plate's
capacitance to the substrate is shorted, and its switch between the top plate
and `ya`/`yb`. A 0.42 um hold NMOS, driven by the complement word, keeps an
open top plate at `vss`. The word buffers moved into their own block,
`lectro_drivers`, which gives both polarities. The base and range capacitors
became arrays of equal units (4 and 16 per side), because the kit's generator
draws at most 30 um a side. The units were refitted from whole-oscillator
runs with the new netlist and R2's body capacitance (refit bench of
`benches/design.toml`).
