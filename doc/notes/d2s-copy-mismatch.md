# d2s: mismatch between the two copies on the mux inputs

The detector sees the mux inputs through `d2s_ref` and `d2s_fb`, so any difference in their delays
is an error that the trim cannot see. With the first sizing (nMOS pair W = 1, L = 0.15; pMOS
mirror W = 1, L = 0.35; nMOS mirror W = 0.5, L = 0.15; 30 µA tails) one mismatch sample put 22.9
ps between the copies (detector-and-pump bench, tt, sample 2, schematic). Without mismatch the
copies differed by -2.9 ps at tt, +0.7 ps at ss and -11.1 ps at ff, because REFD and x3 cross at a
low common mode (0.38 and 0.28 V at ff), below the 0.5 to 1.3 V the pairs were drawn for, and x3
has not settled from its previous period when it crosses.

The mirrors carry most of the mismatch, since a few percent of current imbalance moves the
comparator node and the output inverter's crossing by tens of ps. The mirrors are now W = 3,
L = 0.5 (pMOS) and W = 2, L = 0.3 (nMOS), the nMOS pair is W = 2, and the tails carry 60 µA. On
the same sample the copies then differ by 6.4 ps. A hand run of the ff paths with only the tails
doubled moved the no-mismatch skew from -11.1 to -8.8 ps. The price is 3 x 0.1 mW and about 2 fF
more on each ring tap.
