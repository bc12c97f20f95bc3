# Comparator offset margin

## What was seen

The offset rows passed with little to spare. In `signoff sim signoff/lectro.toml
offset --corner tt` on commit fb2d94c, the 30 fixed-seed samples gave a sigma of
2.56 mV for comparator A and 2.46 mV for B, against the specification's 3 mV.
Thirty samples have a standard error of about 13%, and extraction renumbers the
devices and draws fresh samples, so a true sigma near 2.6 mV fails one of the
two rows far too often (review of the first cut, RV-5).

The true sigma was worse than the samples said. We shifted the gate of each
matched device by 10 mV in a DC sweep of one comparator (tt, 2 uA reference,
the bias block's own current gives the same figures) and weighted each
sensitivity by the kit's mismatch constant over the square root of its gate
area. These sweeps were scratch runs outside the benches.

| pair | size | referred to the input |
|---|---|---|
| input pair, lvt PMOS | 40/1.5 um | 1.99 mV |
| second-stage pair, PMOS | 8/1 um | 1.35 mV |
| mirror, lvt NMOS | 6/1.5 um | 1.56 mV |
| all | | 2.87 mV |

## Cause

The first stage has a gain of only about 2.2 (its loads are kept small for the
input capacitance, see the note on the first-stage load), so the second-stage
pair and the mirror reach the input nearly unattenuated. At 8 and 9 um2 they
added as much as the input pair.

## Fix

The first stage is unchanged. The second-stage pair went to 12/2 um and the
mirror to 6/6 um (commit a283b38). A square mirror has a lower gm for its area
than the 12/3 um of the review's example, so it gives 0.56 mV for 36 um2
against 0.78 mV, and its gate capacitance costs little delay. Area on the
second-stage pair costs the most delay, because its gates load the first-stage
outputs. Candidates tried at tt, schematic:

| second stage, mirror | true sigma | delay |
|---|---|---|
| 8/1, 6/1.5 (before) | 2.87 mV | 20.5 ns |
| 16/2, 12/3 | 2.24 mV | 33.0 ns |
| 16/2, 6/6 | 2.17 mV | 31.2 ns |
| 12/2, 6/6 (chosen) | 2.21 mV | 28.6 ns |
| 14/1.5, 8/8 | 2.20 mV | 28.9 ns |
| 12/1.5, 8/8 | 2.22 mV | 27.9 ns |

The true sigma of the chosen sizes is 2.21 mV at tt, 2.15 mV at slow and
2.18 mV at fast by the same sweeps.

Every candidate with the larger mirror first failed comparator_idle_out: `out`
fell to 0 V for about 10 ns when the power-down detector let go. While unbiased,
the output clamp `xcl` drains the whole second-stage tail into the held output,
so the mirror starves and its gate sits about 0.15 V low. At release the
second-stage output overshoots past the third stage's trip point before the
slower mirror catches up. The detector now also holds `clamp_top` low
(`xdclamp`), so the tail runs through the pair and the mirror while unbiased and
the output rises to the clamp level without overshoot.

## Figures

Runs of `signoff sim signoff/lectro.toml offset|comparator --corner tt`, schematic:

| figure | fb2d94c | a283b38 |
|---|---|---|
| offset sigma A, B (30 samples) | 2.56, 2.46 mV | 1.85, 1.82 mV |
| delay | 20.5 ns | 28.6 ns |
| comparator current at balance | 11.16 uA | 11.52 uA |
| tail headroom | 523.6 mV | 523.6 mV |
| idle output (lowest) | 1.80 V | 1.80 V |

The same benches at slow and fast, schematic (`--schematic`, commit 906d7e0,
where the loads are split as below), gave delays of 30.1 and 28.0 ns against
21.8 and 19.2 ns before. Their spread over the corners, which is what reaches
the drift, stayed at about 2 ns. The constant part moves the untrimmed
frequency down: the osc bench at tt gave 1.1396 MHz with the schematic
comparator, against 1.1614 MHz in the README's run of the first cut.

On the extracted comparator (commit 906d7e0, `signoff sim signoff/lectro.toml
offset comparator --corner C`):

| figure | tt | slow | fast |
|---|---|---|---|
| offset sigma A, B (30 samples) | 2.09, 1.68 mV | 2.11, 1.71 mV | 2.07, 1.67 mV |
| delay | 49.7 ns | 52.3 ns | 48.0 ns |
| comparator current at balance | 11.52 uA | 9.21 uA | 15.29 uA |
| tail headroom | 522.7 mV | 295.8 mV | 736.0 mV |
| idle output (lowest) | 1.80 V | 1.62 V | 1.98 V |

The comparator alone, drawn and extracted, gave an offset sigma of 1.94, 1.85
and 2.07 mV at tt, slow and fast in `signoff run
signoff/lectro_comparator.toml` at the same commit. The delay on the extracted
comparator is the subject of the note on the comparator layout's wiring.

The load resistors were later split into four series segments of 34.915 um a
side, which keeps each load's total of 67.88 kohm with the extra contact heads,
so that the layout could interleave them.
