# model_yield_fast: attempts

The project's row holds the model's frequency yield in the fast range, the
share of 100 fixed-seed mismatch samples for which some code trims the range
within 1% of 1.2 MHz at 27 C and 1.8 V, to at least 99% at every corner.

| attempt | model and mismatch | tt | slow | fast | run |
|---|---|---|---|---|---|
| 1 | attempt 5 of the model (record of model_agreement attempts), each comparator's offset sigma at the specification's limit of 3 mV | 100% | 37% | 73% | CI run of commit 7881a9a |
| 2 | attempt 6 of the model, offsets at the sigmas that the offset bench finds with the kit's mismatch models (2.67 and 1.56 mV) | not run (the bench stopped at tt) | 100% | not run | model8 |
| 3 | the model as committed (vref at rest in the fast range), the same offsets | 100% | 83% | 74% | the model on the block runs of the CI run of commit 7881a9a |

At the slow and fast corners the trim bench finds one code to spare in the
fast range, so a sample whose frequency falls about 2% from nominal runs out
of codes. The model's own fast range is 0.4 to 0.6% low at the slow corner
and 1.4 to 2.1% high at the fast corner, which moves its reset code's
frequency towards the end of the range and leaves too few codes for the
samples. The yield follows the model's agreement in the fast range, and it
was 100% at the slow corner with attempt 6, whose fast range agreed within
0.66% there.
