# drift_fast: attempts

The row holds the fast range within 1.5% of its 27 C, 1.8 V frequency over
-20 to 85 C and 1.62 to 1.98 V, after a trim at 27 C and 1.8 V.

## Attempt 1: first cut

Run: `signoff sim signoff/lectro.toml drift --corner tt` on the first cut
(comparator with its output clamp, before its idle input capacitance was
reduced). Trimmed to code 15, 1195.6 kHz.

| condition | frequency (kHz) |
|---|---|
| -20 C, 1.62 / 1.8 / 1.98 V | 1191.4 / 1195.6 / 1199.1 |
| 27 C, 1.62 / 1.98 V | 1191.8 / 1198.8 |
| 85 C, 1.62 / 1.8 / 1.98 V | 1144.5 / 1148.5 / 1152.2 |

Result: 4.28% at tt, missed. The whole miss is at 85 C. The slow range, whose
sense-node term is eight times smaller, moved only 0.83%. The comparator's
sense-side input device goes into triode while its sense node idles at 0 V,
and at 85 C its capacitance on the sense node rises to a few hundred fF (the
comparator bench's `cin_idle_ff`), which lengthens the charge of the sense
node through R1.
