# vco_stage: a weak latch let the ring run in a second mode

## Failing case

With the first cut of the stage (latch M9/M10 at W=2 beside a 6 um feed-forward pair) the tuning
curves of bands 4, 5, 14 and 15 at tt were not monotonic. In a prototype deck of the ring bench
(first-pass schematics, tt, differential kick on X1) band 14 ran at 838.6 MHz with VCTRL at 0.9 V and
at 878.3 MHz with VCTRL at 1.05 V, so the ring got faster as VCTRL rose.

## Cause

The ring has two stable modes at the same bias. In the slow mode X1P swings from -0.02 to 1.60 V.
In the fast mode it swings from 0.07 to 1.49 V and the two halves of a stage no longer switch
together, because the pull-up of one side comes from the feed-forward pMOS while the pull-down of
the other comes from the primary nMOS, and only the latch ties them. Which mode the ring takes
depends on the start and on the operating point. The same deck started with `uic` (every node at
0 V but X1) gave band 15 at 889.9 MHz at 1.05 V, against 824.2 MHz from an operating-point start, and
band 4 at 0.9 V came up in the fast mode from one start and in the slow mode from the other.

## Fix

With the latch at W=4 and the other first-pass sizes unchanged, both starts gave the same frequency
within 0.6% at every point tried (bands 4 and 15, VCTRL 0.75 to 1.25 V), and every curve fell with
VCTRL. When the cell was scaled up for range, a latch at 2/3 of the feed-forward pair (W=10 beside
W=15) was not enough in the top band. Band 15 at 1.05 V ran at 945.2 MHz from the operating-point
start and at 912.6 MHz from `uic` (prototype deck, tt). The latch is now 7/8 of the pair (W=14.5
beside W=16.5). Four starts (X1 either way, `uic`, and all outputs set) then give the same frequency
within 0.2% in bands 0, 4, 8, 12 and 15 (VCTRL 0.75 and 1.05 V). The stronger latch costs about 3% of speed at the top.

The ring bench also starts the ring from a solved operating point with X1 held differentially
(`.ic` without `uic`), so every node starts consistent with the kick, and the hold is gone after
t = 0. After the fix the tuning bench is monotonic in VCTRL and in the band code at tt, ss and ff.

## The raised stage

When the switching pMOS went to L=0.2 for range, the latch at 7/8 of the pair no longer pulled the
two halves together quickly in band 0. The ring ran 4.7% fast for the first 36 ns before it
settled (see "ring bench: band 0 read fast before the ring had settled"). The latch is now 1.2
times the pair (W=20 beside W=16.5). With the final sizes the ring started from the solved
operating point and from `uic` ran at 362.66 and 362.65 MHz in band 0, 762.32 and 762.76 MHz in
band 3, 1121.34 and 1121.37 MHz in band 8, and 1339.2 MHz both ways in band 15 (hand-run deck of
the ring bench, tt, VCTRL 0.9 V, periods from 30 to 44 ns), so the ring has one mode.
