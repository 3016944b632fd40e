# Ring: a locked window left the two halves skewed, and the ring slowed

## Failing case

At ff the lock run never held lock. Its first window after the aligned start gave -0.9 ps. The
next window then opened about 600 ps late against REF. SELDIV's early-reference check (flop XB,
which samples REFS while P is high) fired, MISS rose, and the next window was an aligned restart.
The run then alternated between an aligned and a locked window, with 24 and 16 ring edges
between them. Over its last ten windows it reported 8894 ps (loop bench, ff, schematic, lock run,
N = 16, clean-clone sign-off run). At tt the same start gave +224.6 ps in the second window,
then 42, 133, 51, 72, 39 and 73 ps. That is the alternating swing behind `ref_spur_loop` and the
undecayed start error behind `model_match` (loop bench, tt, lock run).

## Cause

A hand-run copy of the ff lock deck (82 ns, internal nodes saved) compared the 16 ring periods
after the aligned window with the 16 after the first locked window. VCTRL was 0.936 and 0.935 V,
and every SELDIV state and tail node (stage PS) was within a few mV. Yet the ring's period went
from 1252 ps to 1300 ps (3.8%). The skew between the halves at x3 (N's fall less P's rise) went
from -45 ps to +55 ps and decayed only to +43 ps over the 16 periods. REF's own P/N skew at the
mux input is -41 ps in both windows. The mux output skew goes from about -90 ps to -24 ps after
the locked window. The aligned window, where every stage stops first, does not do this. The same
ring alone behind a static mux pulls a 300 uA, 80 ps kick on X3P back within three periods
(hand-run deck, ff, band 2, VCTRL 0.94 V), so the loads on X1 and X3 (the converters and SELDIV's
senses) slow the pull-together.

The reason the locked window kicks the halves apart lies in the shapes of the two mux inputs.
Each half of `rmux` is a single-ended gate, so it times its half of the edge where that half
crosses its own threshold. x3 turns before it settles: its halves cross at about 0.3 V and reach
only 1.37 V. REFD comes from a stage that has stood still for 10 ns: its halves cross at about
0.6 V and reach 1.69 V. At VDD/2 x3's N half falls 126 ps before its P half rises, and REFD's N
half only 82 ps before its P half (window deck below, ff, the edge before and the reference edge
in the first locked window). So when the reference edge takes the place of x3's, the mux hands
stage 1 a P/N timing that the ring did not have, even with the differential error near zero.

The window deck is the loop bench's core deck with the pump, the detector and the output path
after the output `d2s` left out, so that the ring keeps every load it has in the core (both `d2s`
copies on x3 and REFD, the output `d2s` on x1, SELDIV's senses and the reference stage copies).
VCTRL is held, the LOCKED codes are set with N = 16, and the reference period is trimmed so that
the first locked window's error stays within 100 ps. It runs 70 ns in about 2.5 minutes at ff,
against 6.5 minutes for the whole core deck, and gives the same slowdown. A period below is the
mean over the ring edges between two windows, from x3's differential crossings.

| run | corner | VCTRL | after the aligned window | after the locked window | change | first 3 periods after |
|---|---|---|---|---|---|---|
| whole core, before the fix | ff, band 2 | 0.936 V | 1252.5 ps | 1302.2 ps | +4.0% | 1307.6 ps |
| window deck, before the fix | ff, band 2 | 0.936 V | 1253.8 ps | 1299.2 ps | +3.6% | 1306.2 ps |
| window deck, before the fix | tt, band 3 | 0.820 V | 1246.0 ps | 1262.1 ps | +1.3% | 1280.9 ps |

## Fix

We tried these changes in the window deck, each with VCTRL set again so that the ring runs near
1250 ps:

| change | corner | ring at the same VCTRL | after the aligned window | after the locked window | change |
|---|---|---|---|---|---|
| latch W=30 (against 20) | ff | 9.3% slower | 1245.3 ps | 1248.4 ps (first 3: 1257.2 ps) | +0.25% |
| latch W=40 | ff | 19% slower | not run through a window | | |
| keeper on the mux outputs (OUTP, OUTN) | ff | about as fast (from the gain) | 1224.7 ps | 1239.9 ps (first 3: 1254.3 ps) | +1.2% |
| keeper on QN and QP, W=1/0.5 | ff | about 0.3% slower | 1243.6 ps | 1243.8 ps | +0.02% |
| keeper on QN and QP, W=2/1 | ff | 2.3% slower | 1255.9 ps | 1256.5 ps | +0.05% |
| keeper on QN and QP, W=2/1 | tt | | 1255.4 ps | 1256.8 ps | +0.11% |

The W=1/0.5 keeper was run with a first locked error of -164 ps, the others within 100 ps. A
stronger latch pulls the halves together, but at W=30 the first three periods after the window
were still 1% slow, and the ring is 9.3% slower. A keeper on the mux outputs, where the output
inverters drive hard, only cut the slowdown to 1.2%. The keeper went onto QN and QP, between the
tri-state level and the output inverters. It is a pair of cross-coupled inverters (pMOS W=2, nMOS W=1, L=0.15). Once one half of the mux starts
to switch, the keeper pushes the other half along, so the two halves of the mux output switch
together whatever the P/N timing of the input, x3's or REFD's.

With the keeper in the schematic (`make netlist`, the committed `rmux`), the window deck gives:

| corner | VCTRL | first locked error | after the aligned window | after the locked window | change |
|---|---|---|---|---|---|
| ff, band 2 | 0.916 V | -69.3 ps | 1251.9 ps | 1252.0 ps | +0.01% |
| tt, band 3 | 0.800 V | -83.3 ps | 1249.8 ps | 1251.5 ps | +0.14% |

The keeper slows the ring most in the top bands, where the mux is a larger share of the period
(band 15 at 0.9 V: 1675.1 against 1758.3 MHz at ff). The range rows still hold with margin:

| corner | fmin | fmax | least band overlap | period shift, reference held | period shift, reference toggling | run |
|---|---|---|---|---|---|---|
| ss | 259.04 MHz | 1208.24 MHz | 32.3% | 0.0007% | 0.0613% | ring bench, ss, schematic, `signoff sim` |
| ff | 354.81 MHz | 1920.96 MHz | 40.16% | 0.0002% | 0.0504% | ring bench, ff, schematic, `signoff sim` |
| tt | 291.36 MHz | 1490.41 MHz | 38.13% | 0.0000% | 0.0580% | ring bench, tt, schematic, `signoff sim` |

Before the keeper the same bench gave 349.58 and 1982.2 MHz at ff, with 41.1% least overlap
(ring bench, ff, schematic, `signoff sim`), and 1232.9 MHz at the top at ss (see "ring: bands,
gain and delays").

At ff the loop bench (`signoff sim`, schematic with the keeper) ran out of its 60 minutes while
the lock run was still going, on a loaded machine. Its start and settling runs had finished, and
the lock run's own deck, with the start VCTRL the bench had calibrated (0.92497 V), was then run
alone. The figures below come from those tables through the bench's own figure code.

| run | figure | value | limit |
|---|---|---|---|
| lock, N = 16 | windows, ring edges between them | 21, 16 to 16 | |
| lock | first error | +33.8 ps | |
| lock | `lock_error_ps` (last 10 windows) | 60.96 ps | at most 50 |
| lock | mean of the last 10 windows | -39.9 ps | |
| lock | `spur_dbc` | -33.38 dBc | at most -30 |
| start, N = 18 | errors in windows 1 to 10 | -632.5, -565.3, -513.6, ..., -281.3, -259.1 ps | |
| start, N = 18 | `min_pulse_pct` | 42.98% | at least 40 |
| start, N = 12 | `min_pulse_pct` | 42.61% | at least 40 |
| settling (stand-ins) | `alpha_settling` | -0.0254, from -1060.9 ps | |

The lock run now holds lock. It no longer alternates between aligned and locked windows (every
window has 16 ring edges), and both start runs decay in every window. The lock row still fails at
ff, by 11 ps, for another reason. The loop settles about 40 ps from the mux's zero with TRIM at 0,
and the error wanders by about 20 ps about that. The reference copies still reach the mux and the
`d2s` copies at a larger swing than x3 (1.69 against 1.37 V), which likely sets the two `d2s`
copies apart in delay (see "Loop: reference and ring edges at different swings"). That offset was
not measured on its own. The settling run's stand-ins do not contain the transistor ring, and they
hardly pulled in from their -1061 ps start within 20 periods. We did not run the loop bench at tt,
the model comparison at ff (the bench stopped during its characterisation) or the window deck at
ss.

## The whole loop bench with the keeper

Later the whole loop bench ran at each corner with the keeper (`signoff sim`, schematic, one
corner a run, beside other runs on the machine):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| `lock_error_ps` (lock run) | 28.37 | 65.70 | 60.61 | at most 50 |
| `static_mux_ps` (lock run, TRIM 0) | -22.5 | -58.5 | -45.6 | |
| wrong corrections in the lock run | 0 | 5 | 1 | |
| `spur_dbc` (lock run) | -32.35 | -30.25 | -35.19 | at most -30 |
| `min_pulse_pct` (shorter start run) | 42.45 | 43.43 | 42.61 | at least 40 |
| `model_error_pct` (start run, N = 18) | 25.41 | not printed | 29.62 | at most 20 |
| CPU of the bench (s) | 8527 | 6899 | 10757 | |

Row `ref_spur_loop` is now met at every corner, and every lock window has 16 ring edges. The
lock row is met at tt only. Before the keeper the same runs settled -5.9 ps (tt) and -6.4 ps (ss)
from the mux's zero, so the keeper has moved the detector's zero away from the mux's by 15 to 50
ps. Where that offset comes from was not measured. The trim loop would take it out in LOCKED, but
the lock row is judged with TRIM at zero.

The start runs at N = 18 now fall by a nearly constant step a window (about 60 ps at tt, 30 to
40 ps at ss), not by a share of the error as the model's do. At ss the bench's fit found no decay
(alpha -0.0164) and printed no `model_error_pct`.
