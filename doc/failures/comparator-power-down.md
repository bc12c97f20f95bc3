# Comparator output low while unbiased

## What was seen

In a whole-oscillator run at tt, clk made an extra edge about 200 ns after
enable. With en low the bias block sinks no current from `ibias`, so every
mirror in the comparator is off. The second-stage output `o` and the
third-stage output `p` then float, and `out` could rest low. Both comparators
did so at once, the latch saw `set_n` and `reset_n` asserted together, and it
released a runt pulse when the bias came up.

The comparator testbench with the real bias and threshold blocks showed the
same thing: `out` sat at 0 V from the start of the transient until the bias had
settled.

## Fix

A small detector now senses the bias inside the comparator. A 1/8 um lvt tap of
the `ibias` mirror feeds an NMOS diode (`bias_tap`). With no bias current the
diode sits near 0 V, a weak 0.42/16 um PMOS holds `bias_off` high, and two
minimum devices pull `o` to ground and `p` to vdd, so `out` is high and no
stage conducts. Once the bias runs, the 0.5 uA sink beats the weak PMOS
(whose gate is then at `bias_tap`), and the pull devices are off. The
detector draws about 0.3 uA at tt.

The output is released about 0.15 us after the bias core settles, so it stays
high through the bias start-up. From then on the comparator itself holds `out`
high because vref starts at vdd and falls toward its final value.

| corner | `idle_out_v` (V) | current with en low (nA) |
|---|---|---|
| tt | 1.80 | 0.04 |
| slow | 1.62 | 0.02 |
| fast | 1.98 | 3.5 |

`idle_out_v` is the lowest level of `out` from the start of the transient
(en low for 0.2 us) until 1 us after en rises, with the sense node at 0 V.

## Two hazards found on the way

The first inverter had an lvt PMOS (1/0.35 um). With `p` high it leaked
0.42 uA at fast, even with en low. Both inverter PMOS devices are now standard
threshold.

A pfet_01v8 of 0.42/20 um fails the BSIM4 parameter check at ss and -20 C
(Pclm is negative in that bin at that length), and ngspice stops on it when run
directly. The detector pull-up uses 16 um for this reason. The bias block has
two devices of the same size (the start-up pull-up).

## Short enable drops

The detector above is slow. After the bias stops, the `ibias` line rises only
as fast as the reference diode charges it, and `bias_tap` follows the tap
current down, so a 50 ns enable drop (about 180 ns without bias once the core's
restart is counted) never sets `bias_off`. In the drawn cell, with 43 fF on
`bias_tap` and 39 fF on `bias_off`, even a 0.5 us enable-low pulse was missed.
Both cases let `o` overshoot at the restart, as described in "clk runt when en
drops for 50 ns".

A second detector now compares the bias current with its recent value. `xdfast`
(4/8 um lvt) is a tap of the `ibias` line and follows it at once. `xdmem` is a
copy of `xdsink` on `bias_tap`, which `xdhold` (a 4/4 um MOS capacitor) keeps
for over 100 ns. While the bias runs, `xdfast` could source twice what `xdmem`
sinks, so `bias_steady` sits near vdd. When the current falls below half of its
recent value, `bias_steady` falls and `xdkick` (0.42/1 um lvt) pulls `bias_off`
high. At the restart `bias_steady` returns at once, but `bias_off` is
discharged only by `xdsink`, which waits for `bias_tap` to recharge, so the
output is released after the mirror node `m` has recovered. The slow detector
is still what holds the output through start-up and long power-down.

The reduced testbench in `build/runs/detector_probe` (bias, threshold block
and both comparators, sense A 45 mV below vref, en low for 50 ns at 3.0 us and
for 0.5 us at 5.0 us) was run on the extracted comparator at each corner. Every
comparator output stayed high. Peak levels of comparator A:

| corner | drop: `bias_off` max (V) | drop: `o` max (V) | pulse: `bias_off` max (V) | pulse: `o` max (V) |
|---|---|---|---|---|
| tt | 0.08 | 0.48 | 1.80 | 0.27 |
| slow | 1.58 | 0.36 | 1.62 | 0.34 |
| fast | 0.20 | 0.27 | 1.98 | 0.18 |

At tt and fast the 50 ns drop does not set `bias_off`: the bias restarts
before the current has fallen to half. There the output stays high only because
the larger load of `xdfast` slows the `ibias` line, and `o` peaks at 0.48 V,
close to the trip point. A longer memory on `bias_tap` would give more margin.

`xdkick` is lvt so that it turns on at slow, where `bias_steady` falls to only
about 0.7 V. At 0.42/0.35 um the lvt device leaked enough at fast to hold
`bias_off` at 1.6 V with the bias running, so it is 1 um long. While the bias
runs, the detector draws a further 0.5 uA per comparator through `xdmem`. A
quarter of that, with a 2/8 um tap, let `bias_steady` fall too late at slow.
