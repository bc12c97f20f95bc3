# Second-stage offset of the auto-zeroed comparator

With only the first stage zeroed, the second stage (a 2/0.5 um lvt pair and
its mirror) compared the first stage's output with its stored level, so its
own offset reached the input divided by the first stage's gain of about 10 to
15. Thirty mismatch samples of the offset bench at tt gave 0.88 and 1.31 mV
of sigma for comparators A and B, and a prototype with four times the pair's
area and twice the gain still gave 0.72 mV (24 samples).

The second stage now closes on its own input while zeroing: the hold switch
joins the pair's output to the gate that the stored level sits on, so the
stored level is the one that balances the pair and its mirror. The same
prototype bench then gave 0.28 mV (24 samples at tt).
