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
