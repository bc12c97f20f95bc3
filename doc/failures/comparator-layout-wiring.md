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
fast), commit 2e253b7.

What is left to try: the devices on `o` (`xm31`, `xcl`, `xdoffo`) placed
between the mirror and the second-stage pair with `o` on a short metal3 strap,
the mirror's output fingers next to the corridor, and wider spacing between
`p` and `q`.

## LVS of the load resistors

signoff's LVS compares the summed length of series resistors: four segments of
34.915 um drawn for one 143 um body were refused. The schematic now lists the
same four segments.
