# Timing cell layout: split gate nets

## What was seen

The first draft of the timing cell failed LVS (`signoff extract` on
`signoff/lectro_timing.toml`): 385 nets in the layout against 261 in the
schematic, and every `_on` and `_n` port lacked one nfet gate.

## Cause

Each word drives a switch and a hold device on side A and the same pair on
side B. The two pairs sit one above the other in the word's row, and each
pair's gate lines ran out to the cell edge on their own. Two metal pieces
with the same label are two nets to Magic, so every word port was split in
two.

## Fix

The gate lines of the A and B pairs of a word are joined at the cell edge by
a short metal1 strap for each polarity, and each port is labelled once. LVS
then matched.
