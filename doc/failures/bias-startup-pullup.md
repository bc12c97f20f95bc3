# Bias start-up held on at the fast corner

## What was seen

The first start-up circuit pulled its sense node up with an lvt pfet (0.42/20 um) whose
gate sat at 0 V while enabled, against a pull-down nfet driven from the core's nfet gate
line. At the fast corner the operating point left the sense node at 0.71 V, so the kick
device stayed partly on and forced extra current into the pmos diode. The first mirror
carried 3.3 uA instead of about 1 uA, and the block drew 8.8 uA against its 3 uA budget.
The pull-up alone carried 1.7 uA.

## Cause

An lvt pfet with the full supply on its gate is far too strong for a pull-up that is meant
to lose to a 1 uA mirror. Reaching 0.1 uA that way would need a length of several hundred
um.

## Fix

The pull-up is now a pair of standard-threshold pfets (0.42/20 um each, 20 um being the
longest binned length) with their gates on the nfet gate line, in series with a small
enable pfet. While the core is off the gate line is at 0 V and the pull-up is fully on. Once
the core runs, vdd minus the gate line stays near the 1.05 V threshold, so the standing
current falls to 6 nA at tt and 57 nA at the fast corner. The pull-down was also
strengthened from 0.5/8 to 1/4 um. The bias now starts from fully off at tt, slow and fast, on a 20 us supply ramp
with `en` tied high, and from an operating point guessed at zero current.
