# Comparator layout: wiring capacitance on the second-stage output

## What was seen

The first drawn comparator passed DRC and LVS, but its extracted netlist was
slow. In `signoff sim signoff/lectro.toml comparator --corner tt` the delay was
86 ns on the extracted comparator against 28.5 ns on the schematic. Every net
ran on a metal2 track to a metal3 spine right of the widest device row, about
100 um away, and the mirror's gate and output tracks ran side by side.

## Cause

Removing the extracted capacitors net by net from that run's netlist showed
where the time goes. With the later layout (50.5 ns), removing those on `o`
gave 35.2 ns, those on `p` and `q` 43.9 ns, those on `d1` and `d2` 47.8 ns,
and the rest less than 3 ns each. Without any wiring capacitance the extracted
comparator takes 27.0 ns. The second-stage output `o` is a high-impedance node
that integrates a small current, so each femtofarad on it costs about 0.3 ns,
and capacitance from `o` to a net that moves the other way counts more.

Moving the spines into a corridor beside the matched blocks brought `o` from
112 fF to 36 fF and the delay to 50.5 ns at tt (commit 2e253b7), and
reordering the PMOS row to 49.7 ns (commit 906d7e0). The devices still sat in
rows far from the blocks they serve, so every net kept a long track.

## Compact layout

The cell was then redrawn (commit 114695b). The matched blocks stand side by
side in signal order above the mirror: the input pair, the interleaved loads
and the second-stage pair. The mirror is centred under the second-stage pair.
The devices on `o` (`xcl`, `xdoffo`, `xm31`), the third stage and both
inverters sit in two short rows right of the second-stage pair. Each block
keeps its two-row common centroid with dummies at both ends, as before.

The fast nets no longer go to the spines. Each block track runs only over its
own fingers and then to a short metal3 trunk in the gap next to the block:
`inn` and `inp` left of the input pair, `d1` and `d2` between the input pair
and the loads, `cs2` between the loads and the second-stage pair, `m` inside
the second-stage pair, and `o` on its right edge. The load ends `d1` and `d2`
leave the bottom heads to the left, and the second-stage gate tracks cross
above the heads to the same trunks. Only the quiet nets (supplies, `ibias`,
clamp and power-down) run to spines on the right. The bias, clamp and
power-down devices sit in a PMOS row along the top and an NMOS row under the
mirror. The ports are labelled on metal3 at the top of their trunks, with `inn`
outermost on the left, which is the side meant to face the R2 end of the
timing cell. The layout script reports any metal2 or metal3 shape that comes
closer than the layer's spacing to another net's, so a short shows up before
LVS.

The cell is 88.9 by 86.0 um (7,651 um2, against 16,490 um2 before).

Wiring capacitance in fF, from `signoff extract signoff/lectro_comparator.toml`,
summed over every capacitor on the net:

| net | commit 74301dc | commit 114695b | aim |
|---|---|---|---|
| `o` | 36.3 | 15.8 | under 8 |
| `p` | 25.2 | 8.6 | under 8 |
| `q` | 19.2 | 8.2 | under 8 |
| `d1` | 40.2 | 24.5 | under 15 |
| `d2` | 43.8 | 22.7 | under 15 |
| `inp` | 24.0 | 16.1 | under 8 |
| `inn` | 25.0 | 13.3 | under 8 |
| `cs1` | 91.0 | 60.7 | |
| `m` | 61.9 | 41.6 | |

Of the 15.8 fF on `o`, 8.2 fF goes to vss, 3.0 fF to `cs2` and 2.2 fF to `m`.
The mirror's `o` columns sit 6.3 um either side of its centre and its lower
row's track runs 14.5 um to the trunk on the right, so the next step is an `o`
trunk on the blocks' centre line, with the `o` devices placed under the
second-stage pair.

`signoff run signoff/lectro_comparator.toml -j 1`, started at commit 114695b,
ended SIGNOFF PASS in 12 min 9 s. Its fault check ran on the patch as
rewritten in commit 9232a8c, whose layout script draws the same cell. DRC is clean in KLayout and Magic, LVS matches,
and the offset sigma over 30 samples is 2.44, 2.38 and 2.54 mV at tt, slow and
fast (limit 3 mV). The planted finger fault is caught by LVS. The offset is
higher than the 1.94, 1.85 and 2.07 mV of the earlier layout. Wiring
capacitance cannot move a DC offset, so the change must come from the changed
device split (the tail and clamp devices now have more fingers) and the order
in which the mismatch draws are handed out, but this was not checked.

## Comparator testbench

`signoff sim signoff/lectro.toml comparator --corner C` at commit 114695b, on
the extracted comparator and with `--schematic`:

| figure | schematic tt | extracted tt | schematic slow | extracted slow | schematic fast | extracted fast |
|---|---|---|---|---|---|---|
| delay_ns | 28.48 | 37.98 | 30.09 | 39.74 | 27.97 | 37.16 |
| headroom_mv | 523.6 | 520.7 | 297.3 | 293.3 | 736.2 | 734.5 |
| idle_out_v | 1.80 | 1.80 | 1.62 | 1.62 | 1.98 | 1.98 |
| cin_ff | 68.5 | 80.8 | 45.4 | 64.8 | 80.1 | 90.8 |

The extracted delay came down from 49.7 to 38.0 ns at tt, still 9.5 ns above
the schematic.

## Effect on the oscillator

`signoff sim signoff/lectro.toml osc --corner tt`, once with the extracted
comparators and once with `--schematic`:

| figure | schematic, commit 2e253b7 | extracted, commit 2e253b7 | schematic, commit 114695b | extracted, commit 114695b | row |
|---|---|---|---|---|---|
| f_fast_mhz | 1.1396 | 1.0673 | 1.1396 | 1.1043 | 1.08 to 1.32 |
| f_slow_khz | 146.08 | 190.72 | 146.08 | 145.03 | 135 to 165 |
| swing_pct | 104.02 | 104.01 | 104.02 | 104.01 | at least 90 |

The slow figure is now within 1% of the schematic's, but its first measured
edge still comes early: 11.18 us against 14.31 us with the schematic.

## Extra clk edge after enable

The osc deck takes en low from 7.0 to 7.5 us and switches the range at 7.2
us. Its deck was rerun by hand with both comparator outputs and the nodes of
comparator A saved, once with the extracted comparator of commit 114695b and
once with the schematic. With the extracted comparators both `reset_n` and
`set_n` fall together at 7.69 us, about 190 ns after en returns, for about
50 ns. The latch takes this as a phase change, so clk falls at 7.74 us and
the slow range starts half a period early. Nothing of the kind happens with
the schematic. The range change itself plays no part.

The cause is the power-down detector. With en low, the bias stops, `bias_tap`
decays and the weak pull-up takes `bias_off` high, which holds `o`, `p` and the
clamp off. In the schematic `bias_off` crosses mid-supply only at 7.3 us,
0.3 us after en falls, and reaches 1.63 V by 7.4 us. In the extracted
comparator `bias_tap` carries 43 fF of wiring and `bias_off` 39 fF, and
`bias_off` is still at 0.14 V at 7.4 us. So when the bias restarts at 7.64 us,
the comparator is not held. The second-stage tail comes up ahead of the first
stage, `o` jumps to 1.03 V, past the third stage's trip point, and `out` falls.
This is the release overshoot that the detector was added to prevent. The
earlier layout had about as much wiring on these nets and showed the same
early edge.

The detector has only 0.2 us to spare on a 0.5 us enable-low pulse even in the
schematic. Short wiring on `bias_tap` and `bias_off` would restore that
margin in the layout, but a detector that must catch a short enable-low pulse
needs a faster pull-up or a release tied to en, which is a change of the
schematic.

## Fast drop detector in the layout

The fast drop detector (`xdfast` and `xdkick` at the end of the top PMOS row,
`xdmem` and `xdhold` at the end of the bottom NMOS row) was added to the layout
script, and `bias_steady` runs on its own spine on the right like the other
detector nets. After `signoff extract signoff/lectro_comparator.toml`, the
wiring is 58.3 fF on `bias_tap`, 51.8 fF on `bias_off` and 24.1 fF on
`bias_steady` (`o` is unchanged at 15.8 fF). The detector nets still run long,
so the detector was checked on this extraction and not on the schematic.

`signoff run signoff/lectro_comparator.toml -j 1` on this layout ended SIGNOFF
PASS (run log `build/runs/comparator_signoff.log`). DRC is clean, LVS
matches, the planted finger fault is still caught by LVS, and the offset sigma
over 30 samples is 2.20, 2.12 and 2.32 mV at tt, slow and fast. The cell grew
from 7,651 to 9,391 um2, because the two detector rows are longer.

`signoff sim signoff/lectro.toml osc --corner tt` on the extracted comparator
(run `build/runs/osc_ext_tt`) gives 1.153 MHz and 146.45 kHz, and the slow
range's first measured edge comes at 14.27 us (14.31 us with the schematic),
so the extra edge after enable is gone. `signoff sim signoff/lectro.toml
comparator --corner tt` (run `build/runs/comparator_ext_tt`) gives a delay of
38.02 ns and `idle_out_v` of 1.80 V.

## LVS of the load resistors

signoff's LVS compares the summed length of series resistors: four segments of
34.915 um drawn for one 143 um body were refused. The schematic now lists the
same four segments.
