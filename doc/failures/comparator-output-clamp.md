# Comparator delay: second-stage clamp

The testbench now uses the real bias and threshold blocks. With them, and with
standard-threshold inverter PMOS devices, the delay from the crossing to `out`
at vdd/2 was 23.4 ns (tt), 25.2 ns (slow) and 20.3 ns (fast), against 12 ns.

## Where the time went

Waveforms at tt confirm the earlier reading. While the sense node is below
vref, the second stage is fully steered and `o` rests at about 15 mV. The
third stage trips with `o` near 0.55 V. The first stage has a gain of about 4
and lags by about 3.5 ns, so after the crossing the second stage gets a
slowly growing imbalance current and needs about 19 ns to charge `o` (about
12 fF) through half a volt. The inverters add about 2 ns.

## Cascode on the input drains

lvt cascodes of 10/0.5 um with their gates at ground were placed between the
input pair and the resistor loads. The delay at slow only fell from 25.2 to
24.5 ns, because the first stage is not what limits, and the input capacitance
at idle rose from 4 to 94 fF (slow) and from 69 to 164 fF (tt). The cascodes
were removed.

## Clamp on `o`

An NMOS follower (`xcl`, 1/0.5 um lvt) now holds `o` up at a replica level
while the sense node is low. Its gate is set by a 0.25 uA tap through two
stacked diodes, a replica of the follower on top of a low-density replica of
the third-stage input device (`xcb`). Its drain is the second-stage tail, so it
adds no current to the stage. The clamp level has to stay below the trip
point with margin at every corner. With `xcb` at 4 or 8 um the clamp held `o`
above the trip point at slow and `out` went low with the sense node at 0 V.

| `xcb` width (um) | tt (ns) | slow (ns) | fast (ns) | `out` with sense at 0 V |
|---|---|---|---|---|
| 4 | 15.2 | 16.4 | 15.0 | low at slow |
| 8 | 16.7 | 17.8 | 16.2 | low at slow |
| 16 | 17.6 | 18.6 | 16.9 | dips 17 mV at slow |
| 32 | 18.4 | 19.3 | 17.5 | high |
| 64 | 19.0 | 19.9 | 17.9 | high |

64 um was kept, to leave room for mismatch between the replicas and the third
stage. The delay is still well above 12 ns, but it now varies by 2 ns over the
corners instead of 5 ns. A narrower replica buys about 1.5 ns for each halving
of its width, at the cost of margin. A further step would be a first stage
with more gain or less lag, since it sets the rate at which the second stage
imbalance grows.

## Input capacitance at fast

With the sense node at 0 V the input capacitance at fast is 337 fF with the
real bias (its current is higher at fast than the 2 uA of the earlier
testbench). It was not reduced.
