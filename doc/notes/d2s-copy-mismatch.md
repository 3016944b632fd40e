# d2s: mismatch between the two copies on the mux inputs

The detector sees the mux inputs through `d2s_ref` and `d2s_fb`, so any difference in their delays
is an error that the trim cannot see. Without mismatch the copies differ by -2.9 ps at tt, +0.7
ps at ss and -11.1 ps at ff (detector-and-pump bench, schematic). REFD and x3 cross at a low
common mode (0.38 and 0.28 V at ff), below the 0.5 to 1.3 V the pairs were drawn for, and x3 has
not settled from its previous period when it crosses, so the copies see different slopes and
common modes at ff. With mismatch one tt sample put 22.9 ps between the copies (tt, sample 2).

We tried larger mirrors (pMOS W = 3, L = 0.5, nMOS W = 2, L = 0.3), a wider nMOS pair (W = 2) and
60 µA tails. The same sample then showed 6.4 ps between the copies, but without mismatch the
error left after trim at tt rose from 4.2 to 17.5 ps. The larger tails draw their current
through the bias line the pump shares, and the pump's charge against the error grew a flat step
of about 18 ps around zero, where the loop may rest anywhere. The copies are back at their first
sizing. A `d2s` for the mux inputs needs its own bias line, or a front end that holds its delay at
a common mode of 0.3 V, before it can be made larger.
