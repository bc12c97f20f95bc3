# Comparator first stage: diode loads and headroom

## Diode loads put the sense-side device in triode

The first cut loaded the lvt PMOS input pair (4 uA tail) with diode-connected
NMOS devices of 1/4 um. With the sense node at 0 V the sense-side device
carries the whole tail, and its diode load then sat at 0.82 V while the common
source was only 0.84 V above ground. The device was in triode, so its
gate-drain capacitance was no longer bootstrapped: the AC input capacitance on
`inn` was 392 fF at idle against 80 fF at the crossing (tt). The same
diode level also pushed the systematic offset to -4 mV (tt) and -7.6 mV (fast),
because the high-impedance node rested well above the inverter threshold.

The loads were replaced by res_high_po resistors, which hold the first-stage
outputs near 0.2 V at balance. Input capacitance at idle fell to 63 fF (tt) and
6 fF (slow). At fast (ff, 85 C) the common source at idle is only about 0.45 V
above ground and the device still enters triode (240 fF at idle).

## Resistor value from the wrong sheet resistance

The loads were first drawn for 2 kohm/sq and gave 14 kohm instead of 80 kohm
(first-stage outputs at 40 mV). res_high_po is about 320 ohm/sq in the kit's
models, so the length went from 28 um to 164 um at w = 0.69 um.

## Second stage in triode at fast

With the first-stage outputs near 0.2 V, the PMOS second stage has its common
source at only 0.53 V at fast. A regular-threshold NMOS mirror (0.64 V) left
the pair in triode and the systematic offset reached 18 mV. The mirror was
changed to nfet_01v8_lvt at 3/1.5 um (0.44 V at fast), and the third-stage
NMOS was given twice the mirror's current density so that it trips below the
mirror level. Systematic offset is now 0.25 mV (tt), 0.32 mV (slow) and
1.7 mV (fast) in a DC sweep with a 2 uA bench reference.
