# Comparator input capacitance with the sense node at 0 V

## What was seen

A whole-oscillator drift run at tt, fast range, trimmed at 27 C and 1.8 V, ran
4.2% slow at 85 C (1148 kHz against 1196 kHz). -20 C stayed within 0.4% and
the slow range moved 0.8%. The comparator testbench showed the cause. With the
sense node discharged, the capacitance on `inn` was 69 fF at tt, 4 fF at slow
and 337 fF at fast. That capacitance is on the sense node when the charge
switch closes, and it adds tens of nanoseconds to the charge through R1
(about 520 kohm) when hot.

## Cause

While the sense node idles at 0 V, the sense-side device of the input pair
carries the whole tail, and its resistor load sets its drain level. With a
6 uA tail on 80 kohm that level was 0.46 V at tt and 0.54 V at fast, while
the common source was only 0.55 V (tt) and 0.57 V (fast) above ground. The
device was in triode, its gate-drain capacitance was no longer bootstrapped
and it went onto `inn`. The effect grows with temperature because the tail
current rises and the threshold falls.

With a plain resistor load the first-stage gain and the idle drain level are
tied together. The gain is about I*R/(2*n*UT) and the idle level is I*R, so
a lower idle level costs gain whatever the tail current is.

## Fix

The first stage now runs at 4 uA on 70 kohm (0.27 V at idle at tt). The
second stage got the 2 uA taken from the first, so it runs at 4 uA, which
keeps the product of first-stage gain and second-stage transconductance
close to what it was. The first-stage outputs now sit near 0.13 V at
balance, too low for an lvt PMOS pair over the lvt NMOS mirror. The second
pair is standard threshold (8/1 um), and the mirror is 6/1.5 um so that its
density is unchanged.

| corner | `cin_ff` (fF) | `cin_idle_ff` (fF) | `delay_ns` | `headroom_mv` |
|---|---|---|---|---|
| tt | 33.8 | 5.5 | 20.5 | 524 |
| tt, -20 C | 36.8 | 3.4 | 20.3 | 482 |
| tt, 85 C | 34.6 | 51.7 | 21.0 | 573 |
| slow | 32.0 | 3.2 | 21.8 | 297 |
| fast | 48.4 | 134 | 19.2 | 736 |

The offset sigma at tt over 30 samples is 2.57 mV (comparator A) and 2.46 mV
(comparator B), against 2.43 mV and 2.03 mV before. The current at balance is
11.2 uA at tt including the 2 uA reference.

The sense-side device still enters triode at fast (ff, 85 C), where the tail
is 5.2 uA and the common source at idle is only 0.36 V above ground. A
60 kohm load brings the idle capacitance at fast down to 85 fF (25 fF at tt
and 85 C), but the offset sigma over the first 16 samples was about 3.1 mV,
above the 3 mV limit, because the second stage is referred to the input
through the lower gain. 70 kohm was kept as the compromise.

## Trials that did not work

Tying the input pair's body to vdd raises the common source by the body effect,
and the device stays saturated at idle. The gate-bulk capacitance is then no
longer bootstrapped, so the capacitance on `inn` is about 100 fF both at idle
and at the crossing, at every corner.

Doubling the second-stage pair (16/1 um) and the mirror (12/1.5 um) for
offset lowered the mirror level and added load on `o`. The delay rose to
27 ns at tt, and `out` went low with the sense node at 0 V at slow.

## Delay

The third stage (`xm31`, 2/0.5 um) trips with `o` about 70 mV above the mirror
level at tt, and the clamp holds `o` about 0.25 V below the mirror level while
the sense node is low. Most of the delay is the time that the second-stage
imbalance current needs to carry `o` across those 0.3 V. Moving the trip point
of the third stage down toward the mirror level (the same channel length as
the mirror, at a lower density, with a matching clamp replica) is the next
step toward 12 ns.
