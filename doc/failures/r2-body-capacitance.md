# R2 body capacitance: in the schematic only, and at half its value

## What was seen

The first cut carried R2's capacitance to the substrate as the kit's
poly-to-substrate capacitor model (`cap_p2ps`) at both ends of every segment.
That model has no layout device, so a drawn timing cell cannot match a
schematic that holds it, and it carries the area term alone: 0.36 pF per side
against about 0.74 pF with the edges. Magic does not extract resistor bodies
either, so once drawn the capacitance would have been in no simulated
netlist.

## Cause

res_generic_po has no body capacitance in the kit's model, unlike
res_high_po, whose model carries it.

## Fix

The schematic holds resistors, capacitors and switches only.
`circuits/body_capacitance.py` adds the body capacitance to whatever netlist
is simulated (the schematic now, Magic's extracted netlist once the cell is
drawn), half of each segment's value at either end. The values are those of
Magic's sky130A technology file for poly over field oxide in its typical
extraction style: 106.13 aF/um2 of area, the same as the kit's model, and
55.27 aF/um for each long edge, so a 1 um wide segment has 0.217 fF/um and
the 3400 um of one side's R2 about 0.74 pF. Both terms follow the kit's
capacitor corner through its parameter `sw_fox_poly_cap`. The Makefile builds
the netlist and the sign-off configuration points at it. With this, the
plates moved to `vss` and the sense wire loads taken from the floorplan, the
fixed part B of the fast range's half-period model went from 125 to 186 ns
(refit bench of `benches/design.toml` at tt), and the units were refitted.
