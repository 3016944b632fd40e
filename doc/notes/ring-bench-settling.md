# ring bench: band 0 read fast before the ring had settled

## Failing case

The ring bench averaged each run from 8 to 26 ns. With the raised stage (latch at W=14.5) it gave
band 0 at 377.79 MHz with VCTRL at 0.9 V (ring bench, tt, schematic), while a 100 ns hand-run deck
of the same ring settled at 361.6 MHz (period 2765 ps) only after about 36 ns. Between 17 and 36 ns
the period grew from 2640 to 2765 ps, and before that the average levels of X1P and X1N had
swapped sides. The top band had settled within 5 ns (1449 MHz both ways).

## Cause

In the low bands the latch is starved with the rest of the stage, and the two halves of each
stage pulled together slowly from the kick that starts the ring. Until they did, the ring ran
4.7% fast in band 0 at tt.

## Fix

The latch was made 1.2 times the feed-forward pair (W=20 beside W=16.5). In the same 100 ns
deck band 0 then settled to 2716 ps by 15 ns at tt and to 3140 ps within 0.1% by 18 ns at ss, with no
drift afterwards. The bench now discards the first 18 ns and averages to 36 ns, and the
isolation runs do the same.
