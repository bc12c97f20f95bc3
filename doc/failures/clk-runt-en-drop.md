# clk runt when en drops for 50 ns

## What was seen

In the CI run of commit 9ac1764 the pulse bench, which drops `en` for 50 ns
twice while the fast range runs, gave a shortest clk pulse of 0.67 ns at tt
and 0.86 ns at slow (40.1 ns at fast), against at least 20 ns. The first
cut gave 51.9 ns at tt.

## Cause

The pulse deck was rerun by hand at tt (ngspice on a copy of the deck with
the comparator and latch nodes saved, run folder `build/runs/pulse_probe_tt`,
from `signoff sim signoff/lectro.toml pulse --corner tt`, run
`build/runs/pulse_base_tt`). It is the comparators, not the latch.

En falls at 2.50 us. The bias block pulls `ng` low at once, but the comparator
mirrors run down slowly, because only the reference diode's own current
charges the `ibias` line. The bias core needs about 130 ns after en returns to
start again, so `ib_a` rises from 1.045 V to 1.29 V over about 180 ns. Over
that time the second-stage mirror node `m` sags from 0.54 V to 0.42 V. The
power-down detector does not see the drop at all (`bias_off` stays under
0.06 V), because its pull-up is weak and `bias_tap` follows the tap current
down only slowly.

When the bias restarts (2.68 us), the tails of both stages come back
together. The first stage outputs `d1` and `d2` are both near 0 V, so both
second-stage devices conduct, and `o` rises faster than the 72 um2 mirror
gate `m` can recharge. In both comparators `o` reaches 0.64 V, past the
third stage's trip point, and `reset_n` and `set_n` fall together at
2.73 us. The latch takes this as a phase change and clk falls at 2.726 us,
rises and falls again 0.67 ns later. With the first cut's smaller second
stage (8/1 um pair) the mirror node recovered in time.

A reduced testbench with the bias, the threshold block and both comparators
(sense A 45 mV below vref, en low for 50 ns and for 0.5 us,
`build/runs/detector_probe`, a few seconds a run) shows the same overshoot
with the schematic at tt and slow, and on the extracted comparator after the
0.5 us pulse as well.

## Fix

The comparator now has a fast drop detector, described in "Comparator output
low while unbiased", section "Short enable drops". It sets `bias_off` when the
bias current falls to half of its recent value and holds the output until the
mirror has recovered after the restart. The latch was left unchanged. A
blanking time after en in the latch would have to cover the bias restart at
every corner and still let the latch bench's comparator pulse 417 ns after
en through.

With the extracted comparator, `signoff sim signoff/lectro.toml pulse` gives:

| corner | en_drop_ns | range_ns | run |
|---|---|---|---|
| tt | 229.25 | 3356.7 | `build/runs/pulse_ext_tt` |
| slow | 51.74 | 3975.5 | `build/runs/pulse_ext_slow` |
| fast | 51.99 | 2625.3 | `build/runs/pulse_ext_fast` |

With the timing units refitted for the 960 um range segment, the same
bench gives 22.26 ns at tt, 51.74 ns at slow and 51.99 ns at fast (runs
`build/runs/pulse11_*` and the CI run of commit a38f7ba). At tt the
shortest pulse is no longer a half period but a shortened one during the
first drop, which shows how little is left: at tt and fast a 50 ns drop
does not bring the bias current down to half, so the detector does not
fire, and the output is held high only because the detector's 4/8 um tap
slows the bias line (`o` peaks at 0.48 V in the reduced testbench). A
longer memory on `bias_tap`, so that the detector fires on a drop of a
third, would give the row room; it was not made.
