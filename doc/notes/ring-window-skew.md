# Ring: a locked window leaves the two halves skewed, and the ring slows

## Failing case

At ff the lock run never holds lock. Its first window after the aligned start gives -0.9 ps. The
next window then opens about 600 ps late against REF. SELDIV's early-reference check (flop XB,
which samples REFS while P is high) fires, MISS rises, and the next window is an aligned restart.
The run then alternates between an aligned and a locked window, with 24 and 16 ring edges
between them. Over its last ten windows it reports 8894 ps (loop bench, ff, schematic, lock run,
N = 16, clean-clone sign-off run). At tt the same start gives +224.6 ps in the second window,
then 42, 133, 51, 72, 39 and 73 ps. That is the alternating swing behind `ref_spur_loop` and the
undecayed start error behind `model_match` (loop bench, tt, lock run).

## Cause

A hand-run copy of the ff lock deck (82 ns, internal nodes saved) compared the 16 ring periods
after the aligned window with the 16 after the first locked window. VCTRL was 0.936 and 0.935 V,
and every SELDIV state and tail node (stage PS) was within a few mV. Yet the ring's period went
from 1252 ps to 1300 ps (3.8%). The skew between the halves at x3 (N's fall less P's rise) went
from -45 ps to +55 ps and decayed only to +43 ps over the 16 periods. REF's own P/N skew at the
mux input is -41 ps in both windows. The mux output skew goes from about -90 ps to -24 ps after
the locked window.

So a locked window, where the reference edge replaces one ring edge while the other stages are
still running, leaves the halves in a skewed state that the latch pulls back only slowly. The
aligned window, where every stage stops first, does not do this. With the core's own loads the
ring keeps the skewed state for tens of nanoseconds. The same ring alone behind a static mux
pulls a 300 uA, 80 ps kick on X3P back within three periods (hand-run deck, ff, band 2, VCTRL
0.94 V), so the loads on X1 and X3 (the converters and SELDIV's senses) slow the pull-together.

## Fix

Not fixed yet. Two changes are open: a latch strong enough to pull the halves together within a
period with the core's loads on the ring, or a mux that switches both halves of x0 at the same
instant, so that the reference edge does not skew them. A stronger latch slows the ring. In the
same bare-ring deck, a latch of W=30 and W=40 (against 20) gave 1308 and 1436 ps against 1183 ps.
So the range rows at ss must be run again with any new latch. Until then the lock run's
calibration on the first window finds a VCTRL that is right only after an aligned window.
