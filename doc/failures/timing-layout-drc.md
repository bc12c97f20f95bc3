# Timing cell layout: first DRC errors

Magic's full rules found three kinds of error in the first drafts of the
timing cell. Each came from how the script joined its wires to the kit's
generated cells.

| error | cause | fix |
|---|---|---|
| via4 cannot overlap a subcell's layer (range and base units) | the via4 to a unit's bus was placed on the generator's MIM contact, and Magic refuses contacts of two cells on top of each other | each unit gets a metal4 tab into the 3 um gap above it, and the via4 sits on the tab |
| metal1 spacing below 0.14 um, about 1,500 slivers | wires were painted across the device pads, over the contacts inside the generated cells | wires now overlap only the outer 30 nm of a pad, and the bridge between a switch and its hold fills the whole gap between their pads |
| N-diffusion farther than 15 um from a P-tap (LU.2) | one tap for each word row, at its top, and one in each corner | a tap beside every switch pair on the vss rail, and two in each corner |

After these changes Magic's full rules and the kit's KLayout deck find no
error (`signoff run signoff/lectro_timing.toml`).
