# dcc: skew stage lost its edges away from VC = 0.9 V

The first skew stage starved both sides from the integrator's node: a pMOS with its gate at VC above
the input pMOS and an nMOS with its gate at VC below the input nMOS (W = 1 and 0.5 um, L = 0.15 um).
On a sizing deck at tt, 800 MHz and a 50% input, OUT only toggled with VC at exactly 0.9 V; at 0.8 V
the node X never fell below 1.35 V, and at 1.0 V it never rose far enough, so the output stopped.

The cause is the threshold of short, narrow devices in this kit. A 0.5 um nfet_01v8 at L = 0.15 um
carries only about 6 uA at Vgs = 0.8 V, and the pMOS is weaker still, so each side is cut off a
tenth of a volt away from the balance point and no VC range is left.

The fix controls the pull-down only (MN2, 3 um, gate at VC) beside a fixed weak pull-up (MP1,
0.42/0.25 um) and a floor nMOS with its gate at VDD (MN3, 0.42/4 um), so an edge always passes.
A second sweep showed why the weak pull-up matters: with a 0.84 um pull-up the same stage could lift
a 40% input only to 44.5% at 600 MHz, since the pull-down cannot make X fall faster than its own
minimum delay. With the weak pull-up and VC swept from 0.55 to 1.5 V, a 40% input reaches 56% at 600 MHz and 64%
at 900 MHz, and a 60% input comes down to 40% and 23%.

This stage was later replaced by two ramp stages, because its node X carried the length of a long
input pulse into the next edge (see "dcc: falling edge late after a long input pulse").
