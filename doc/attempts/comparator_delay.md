# comparator_delay: attempts

The design-review row holds the comparator's delay, from the sense node
crossing vref to its output at vdd/2 on a 0.45 mV/ns ramp, to at most 12 ns.
All runs are `signoff sim signoff/lectro.toml comparator --corner C`.

| attempt | change | tt | slow | fast |
|---|---|---|---|---|
| 1 | first cut: lvt pair on 80 kOhm resistor loads, PMOS pair second stage, NMOS third stage, two inverters | 23.2 ns | 21.7 ns | 21.6 ns |
| 1a | cascode on the input drains (tried, removed: slow 24.5 ns, and more input capacitance) | | 24.5 ns | |
| 2 | follower clamp on the second-stage output, standard-threshold inverter PMOS, real bias and threshold in the bench | 19.0 ns | 19.9 ns | 17.9 ns |

The delay is set by gain and bandwidth, not slewing: ten nanoseconds after the
crossing the input is only 4.5 mV past vref. The failure notes on the
comparator's delay and its output clamp give the waveforms. The delay moves
by 2 ns over the corners, which is what reaches the drift; its constant part
is trimmed out with the period.
