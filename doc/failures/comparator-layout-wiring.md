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

## Fix so far

The spines now run up a corridor right beside the matched blocks, each block
track starts at its first via, the fast nets (`d1`, `d2`, `o`, `m`) have quiet
neighbours in the corridor and in the channels, and the NMOS row with the
devices on `o` sits next to the mirror. This brought the wiring on `o` from
112 fF to 36 fF and the delay to 50.5 ns at tt (53.1 ns at slow, 48.7 ns at
fast), commit 2e253b7. After the PMOS row was reordered for short `p` and `q` it was 49.7, 52.3 and 48.0 ns (commit 906d7e0).

What is left to try: the devices on `o` (`xm31`, `xcl`, `xdoffo`) placed
between the mirror and the second-stage pair with `o` on a short metal3 strap,
the mirror's output fingers next to the corridor, and wider spacing between
`p` and `q`.

## LVS of the load resistors

signoff's LVS compares the summed length of series resistors: four segments of
34.915 um drawn for one 143 um body were refused. The schematic now lists the
same four segments.

## Effect on the oscillator

`signoff sim signoff/lectro.toml osc --corner tt` at commit 2e253b7, once with
the extracted comparators and once with `--schematic`:

| figure | schematic comparator | extracted comparator | row |
|---|---|---|---|
| f_fast_mhz | 1.1396 | 1.0673 | 1.08 to 1.32 |
| f_slow_khz | 146.08 | 190.72 | 135 to 165 |
| swing_pct | 104.02 | 104.01 | at least 90 |

The fast period grows from 877.5 to 937.0 ns. The comparator's extra delay,
about 21 ns on each half period, accounts for most of it, and untrimmed_fast
misses its floor. The slow range
should move the same way, by less than 1%, not rise by 30%. Its first measured
edge comes at 7.71 us against 14.31 us with the schematic, which suggests an
extra clk edge near the range change rather than a shorter period. This was
not looked into further, and neither the pulse bench nor the other corners
were run with the extracted comparator. Both rows were met before the
comparator was drawn, so this layout must not stand as it is: the wiring on
`o` has to come down first.
