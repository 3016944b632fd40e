# seldiv: mux copies read across their halves as the detector's senses

This cell was built twice and taken back both times, and is now `seldiv`'s sense for the detector
again, beside the loop bench's trim search (note on the loop's trim search). The second build,
with the arming latches below, put the detector's zero within 10 ps of the output's and met row
`lock` at every corner with TRIM at 0, but row `ref_spur_loop`, which the single-ended senses met,
fell to -29.75 dBc at ff. With the output tap `d2s_tap` and the reference copies on VCTRLR it
still misses that row at ff (below). It is kept because the loop must settle at the output's zero
for the trim to have a zero to find: with the single-ended senses the detector's zero lies 36 to
57 ps from the output's, and the lock row missed at ff. The text below describes the cell as built.

## Design

The detector takes REFW and FBW from a copy of the mux itself. Each mux input drives a
quarter-scale copy of `rmux`'s input stage inside `seldiv` (FB copy on X3P and X3N, REF copy on
RDP and RDN). The selected stacks have their enables tied on, the other input's stacks hang on Q
with their enables off, and the keeper, the output inverters and a quarter of the mux's load (one
stage-1 nMOS gate, one stage-2 pMOS gate and 2 fF of wire on each output) are there as in `rmux`.
A self-biased complementary pair then compares the copy's two Q nodes, and an `inv_1` and a
`nor2` give the detector its edge. The two copies and their comparators are the same devices, so
whatever the mux does with x3's low common mode and with the reference's fuller swing, each copy
does the same with its own input.

| part | devices | why |
|---|---|---|
| stacks | pMOS W = 3, nMOS W = 1.5, L = 0.15 | a quarter of `rmux`'s, about 7 fF on each mux input net |
| keeper | pMOS W = 0.5, nMOS W = 0.42 with L = 0.25 | a quarter of `rmux`'s |
| output inverters and load | W = 3.5 and 1.75, load nMOS 2.75/0.3 and pMOS 4.125/0.2, 2 fF | the Q nodes see what the mux's Q nodes see |
| comparator | pairs W = 3 (n and p), tails W = 6, on QP against QN | decides midway between the halves (see the first tries below) |
| arming latch | `o21ai_1` and `inv_1` on each sense, enable WE from an `a21o_1` and an `inv_1` on AW | REFW and FBW rise only on an edge that comes after the window opens |

The window logic still runs on the single-ended `inv_1` senses, since its end margin at ss has no
room for the copies' delay. The copies put REFW 320 to 455 ps and FBW 425 to 670 ps after the mux
inputs (the longest at ff in the slowest band, N = 12), so both rise after SEL has fallen. The
detector's own window is therefore held open longer. In `pfd`, WINX rises with WIN and falls six
inverters and an `or2` after it. In `seldiv`, the gate WG opens with SEL and closes eight
inverters and a `nand2` after it, so that a late REFW or FBW still gets through. The mux's SEL is
unchanged.

Each sense is armed by a latch, `o21ai_1` with an `inv_1` in its feedback, that sets once its
enable WE is high and its copy shows its input low, and clears when WE falls. WE rises with SELX,
two gates after the window opens, outside the aligned window, and WG holds it high until the gate
closes. REFW and FBW are the
`nor2` of the copy's inverted output and the latch's inverted state. A copy that still shows the
ring's last high half as the gate opens therefore gives no edge until it has shown x3 low, and the
true edge still reaches the `nor2` through the same input as before. Both latches load their
copies alike, so the detector's zero does not move.

A window without a reference pumps from FBW's rise until WINX falls, which is t_lock + (WINX's
delay after SEL) - (FBW's delay after x3). WINX's delay must therefore stay under FBW's at every
corner. In the first hand runs below a window without a reference would pump for t_lock less 115,
66 and 180 ps at tt, ss and ff (the single-ended senses gave t_lock less 300 to 335 ps).

## The lock run's start

The loop settles where the detector's error is zero, and with the copies that point lies 40 to
50 ps from the point where the error at the mux inputs is zero. The loop bench therefore fits its
lock run's start through the detector's error. Its three first-error decks (core deck, pump off,
VCTRL 6 mV apart) now save REFW and FBW, and the start is where the line through their detector
errors crosses zero. The lock run prints `first_error_ps` as the detector's error (REFW against
FBW) in the first window after the aligned one, the error it was started on, and the error at the
mux inputs in that window as `first_mux_error_ps`. Each transistor run also prints
`detector_end_margin_ps`, the least time by which WINX falls after the later of REFW and FBW.

## Loop bench

The loop bench with the armed copies (`signoff sim`, one corner each, schematic, lock run of 20
periods at N = 16 with TRIM 0 and HOLD high, start runs at N = 18 and 12 from the searched preset
code). The ss and ff columns are runs of the cell as built (enable WE). The tt column is a run of
the first latch, enabled by WG, since tt was not run again before the time set for these runs ran
out. Errors are in ps, positive when the reference leads.

| figure | tt (enable WG) | ss | ff |
|---|---|---|---|
| detector_offset_ps | -5.6 | -7.1 | +2.6 |
| lock_error_ps | 20.56 | 19.03 | 26.84 |
| first_error_ps (detector), first_mux_error_ps | 2.7, -46.2 | -0.1, -37.4 | 11.4, -94.3 |
| spur_dbc | -30.31 | -30.62 | -29.75 |
| min_pulse_pct_n18, min_pulse_pct_n12 | 42.13, 45.91 | 43.60, 44.52 | 41.30, 42.90 |
| alpha_start, alpha_predicted (N = 18) | 0.1226, 0.1562 | 0.0664, 0.1193 | 0.1533, 0.1660 |
| detector_end_margin_ps (N = 18, N = 12, lock) | 200.8, 185.2, 255.5 | 340.8, 337.5, 384.5 | 133.8, 73.0, 193.1 |
| model_error_pct | 34.19 | 36.16 | 53.96 |
| cpu_s_total | 2723 | 2675 | 3855 |

The detector's zero now lies within 10 ps of the output's at every corner, the lock row is met
everywhere, and the runt is gone. Row `ref_spur_loop` still misses at ff (-29.75 dBc against
-30). The ff lock run now starts 11.4 ps from the detector's zero (9.2 ps in a run of the first
latch, which gave -29.13 dBc), so the earlier reading that the loop was still settling does not
explain it. Folded on the reference period, the output's rising edges over the last ten periods
run up to 15 ps late over the seven periods after the replaced edge and up to 10 ps early before
the next one (ff, first latch). In the single-ended senses' run they drift evenly from 40 ps
early to 17 ps late, and that run meets the row at -30.89 dBc. The cause of the difference is not
found, and it is what is left for this cell, with `model_match`, which the single-ended senses
miss as well.

## The runt at ff and N = 12

Failing case: the first loop bench run with the copies gave `min_pulse_pct_n12` 36.38% at ff.
A hand run of the same start deck (ff, band 0, preset code 0, KLU) gave 37.42%. The short pulses
are CLK_OUT's high halves after the last two windows (628.9 and 623.6 ps against 833 ps), where
the reference already leads x3 by 99 and 246 ps, so the replaced edge comes early.

Cause: the loop overshot because the detector saw an error some 640 ps too negative in every
window (-1464 ps at the detector against -822 ps at the mux inputs in the first window). At ff in
the slowest band the FB copy shows x3 about 590 ps late, and x3 rises about 580 ps after SEL, so
the copy was still showing x3's previous high half when the gate opened. The plain `nor2` gate
turned that level into an FBW edge 320 ps after SEL, before x3's own edge, and DN rose with it.
The copies' load on x3 and REFD and the SEL timing were not the cause (x3 came 550 to 640 ps after
SEL in both runs), and WINX fell after the later detector edge in every window. Elsewhere the copy
had already shown x3 low when the gate opened, because it is faster or x3 comes sooner after SEL.

Fix: the arming latch above. The same hand run with it gives 43.34%, the errors fall steadily from
-825 to -301 ps at the mux inputs, and FBW rises only on x3's own edge.

The first latch took WG itself as its enable, and it failed at ss and N = 18 (loop bench, ss,
start run). There x3 rises 140 ps after SEL, and WG rose 434 ps after SEL, so the FB copy showed x3
low for only 64 ps inside the gate. The latch never set, FBW never rose, and the loop ran the wrong
way, from -420 to -785 ps in ten periods with 9 wrong corrections (`alpha_start` 0.0341). The
enable WE now rises with SELX. A hand run of the same deck gives FBW 619 ps after SEL, errors
falling from -418 to -142 ps and a shortest pulse of 43.84%, and the N = 12 deck at ff gives
43.45%.

## The detector's window and large errors

WINX falls a fixed delay after SEL, and in ACQ SEL falls only once both edges are in at the mux
inputs. How long WINX stays open after the later detector edge therefore does not shrink as the
error grows, and `detector_end_margin_ps` gives its least value in each run. The earlier reading
that the held window cut a large error's pulse at ss does not hold. In the first ss start run
REFW came 358 ps before WINX fell in the window with the largest error. Its low alpha (0.062) is
shared by the single-ended senses, whose ss start run at N = 18 gives 0.074 (clean-clone sign-off
run of 575b572, read from its waveform with the bench's functions). In both, the correction per
period at ss hardly grows between errors of 280 and 660 ps, which the window does not explain.

The shortest start pulse at ff and N = 18 is 40.37%, a high half 448.6 ps long two halves after
the first window, where x3's half stretched to 1550 ps while the ring waited 1.18 ns for the
reference. That start error is larger than the single-ended senses' (-625 ps), because the copies'
load slows the ring by about 1.3% at the same preset code.

## First tries

Hand runs of the loop bench's core deck (`core_deck` of the loop bench with signoff's corner
headers), N = 16 in the band the loop bench picks, LOCKED codes (ACQ = 0), pump on, TRIM 0, HOLD
high, 8 reference periods, schematic, before the arming latch. Errors are means over the last five
windows. "detector - output" is `detector_offset_ps` as the loop bench computes it.

| corner | band | start VCTRL (V) | first error at mux inputs (ps) | mux inputs (ps) | output (ps) | detector - output (ps) | SEL fall after the later of REFW, FBW (ps, least) | WINX fall after the later (ps, least) | REFW after REFD (ps) | FBW after x3 (ps) | WINX after SEL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0.9061 | 6.7 | -26.4 | 26.9 | -4.6 | -48.2 | 262.8 | 381.6 | 430.3 | 314.8 |
| ss | 6 | 0.8712 | -2.0 | -52.6 | -8.6 | -6.5 | -11.0 | 413.4 | 453.7 | 491.3 | 425.6 |
| ff | 2 | 0.9135 | 0.2 | -69.2 | 29.7 | 6.5 | -52.9 | 191.7 | 322.1 | 427.5 | 247.4 |

The same runs with the single-ended senses gave 42.8, 61.4 and 41.0 ps (from 0.9189, 0.875 and
0.912 V), against 41.5, 56.8 and 37.5 ps from the loop bench. SIGN and LDET work as before.

In a free run of the core deck at tt (band 4, VCTRL held at 0.899 V) the ring ran at 801.06 MHz
with the copies and at 811.58 MHz with the single-ended senses, so the copies cost the ring 1.3%
of its speed. The bands' overlap has to absorb that, and the ring bench, which loads the ring with
the `d2s` copies only, does not see it.

The `seldiv` bench at tt (schematic, one run with each cell) gives the window's own figures. The
copies' load slows its ring by 1.35%, and the comparators' crossover current doubles the cell's
supply power. The armed copies give the same figures as the plain ones, with 715.6 uW.

| figure | single-ended senses | mux copies |
|---|---|---|
| ring, MHz | 919.2 | 906.8 |
| end_margin_ps | 169.9 | 181.1 |
| end_delay_ps | 273.1 | 287.8 |
| open_margin_ps | 274.6 | 284.4 |
| timeout_aligned_ns, timeout_acq_ns, timeout_lock_ns | 17.92, 4.96, 0.597 | 17.93, 4.96, 0.582 |
| count at the ring's fastest, on a driven 1.8 GHz clock | 18, 16 | 18, 16 |
| seldiv supply power, uW | 331.1 | 708.1 |

The comparator was sized by replaying the mux inputs recorded in a hand run into the copies and
comparators alone (PWL sources), which came within 12 ps of the hand runs. Detector - output (ps),
last five windows:

| try | tt | ss | ff |
|---|---|---|---|
| comparator (W = 2.5 and 5) on the copies' outputs OP and ON | +27.5 | +23.9 | +19.1 |
| comparator (W = 2 and 4) on Q | -14.1 | -17.0 | -5.9 |
| comparator (W = 3 and 3) on Q, WINX eight inverters late | -3.0 | -6.0 | +2.6 |

The copy itself follows the mux, and the comparator is what moves the zero. On x3 the copy's P
half (QP, driven by X3N falling) switches 43 to 88 ps before its N half, while the reference
copy's halves part by 7 to 8 ps. X3N falls from only 1.41 V, so the pMOS data device it drives is
close to on before the edge. The pair's nMOS to pMOS ratio sets where between the two halves'
crossings it decides, and equal widths on Q put it within 7 ps of the output. With WINX eight
inverters after SEL, WINX's delay at ss (498 ps) was 6 ps longer than FBW's (492 ps), so six
inverters were kept.

The first loop bench runs with the plain copies (`signoff sim`, schematic) put the detector within
-6.7, -6.3 and +3.9 ps of the output at tt, ss and ff and the lock error at 22.8, 17.9 and
17.5 ps, but missed `ref_spur_loop` at ff (-29.16 dBc, the lock run started where the error at
the mux inputs was zero and was still settling) and `runt_start` at ff and N = 12 (36.38%), so
the cell was taken back until the two mends above.

## With the output tap and the copies' own VCTRL

The armed copies, as above, were run again with `d2s_tap` as the output tap and the reference
copies on VCTRLR (loop bench, one corner each, signoff sim, schematic, TRIM 0, HOLD high). The
lock run also printed the output's spread about its mean over the last ten windows. The
single-ended senses' column is the clean-clone sign-off run of 2d28ed8.

| figure | tt | ss | ff | ff, single-ended senses |
|---|---|---|---|---|
| detector_offset_ps | -6.3 | -6.3 | +1.3 | 36.1 |
| lock_error_ps | 24.79 | 11.00 | 22.26 | 80.53 |
| static_output_ps | 18.1 | -9.8 | 10.0 | 58.4 |
| output's spread about its mean, rms (ps) | 3.5 | 0.7 | 5.9 | 10.5 |
| first_error_ps (detector), first_mux_error_ps | 14.1, -31.9 | 2.9, -35.8 | 16.0, -88.7 | |
| spur_dbc | -34.70 | -32.24 | -29.13 | -31.28 |
| spur_mux_dbc, spur_x1_dbc | -33.82, -36.46 | -34.64, -33.32 | -33.53, -29.60 | -30.07, -30.35 |
| dj_pp_ps | 25.3 | 25.3 | 84.4 | 52.1 |
| min_pulse_pct_n18, _n12 | 42.71, 46.96 | 43.57, 46.48 | 42.36, 43.61 | 44.52, 43.18 |
| model_error_pct | 26.49 | 13.14 | 33.92 | 34.83 |
| power_mw (tt) | 7.771 | | | |
| cpu_s_total | 3798 | 3487 | 4925 | 4549 |

The detector now sits at the output's zero at every corner, and `lock` and `lock_typical` are met
with TRIM at 0. `ref_spur_loop` still misses at ff (-29.13 dBc). The copies cost about 0.47 mW
at tt (7.771 against 7.297 mW).

The ff spur does not come from the mux output's rising edge. Folded on the reference period over
the last eight periods (edges against the line through them, binned by a sixteenth of the
reference period), the mux output's rising edge in the window's ring period runs 21.9 ps early,
but x1's and x3's rising edges in the same bin run 75.6 and 70.9 ps early and CLK_OUT's 61.6 ps.
With the single-ended senses the same figures are 39.3 for the mux output and 47.5 and 37.6 ps
for x1 and x3. A hand run of the armed copies' ff lock deck with x2 saved (the sign-off's ngspice
settings) gives x2's rising edge there 44.3 ps early. So the error that CLK_OUT carries sits in
the ring's edges around the window.

Edge by edge (the same hand run, one window in the last eight periods, deviations against the
line), the early edges come before the replaced one. SEL rises at 0 and REFD at +518 ps. x1
rises at +115 ps, 81.7 ps early, where the edge before it was 13.3 ps early. x2 follows at +304 ps
(50.3 ps early) and x3 at +418 ps (76.5 ps early). The mux output's replaced rising edge at
+657 ps is only 21.2 ps early. The single-ended senses' hand run shows the same step, x1 from
+23.1 to -39.2 ps.

The waveforms of that hand run show x3 falling as SEL rises: x3N stands at 0.70 V, halfway up,
while REFD is low and REFDN is already at 1.66 V. The mux's N half takes REFDN, so MN rises about
70 ps after x3N's midpoint, where x3N itself gives it about 140 ps. That early MN makes x1 rise
early, and the ring carries the step until REFD's edge sets it back.

A hand run of the single-ended senses' ff lock deck (clean-clone run of 2d28ed8, the sign-off's
ngspice settings) with the mux's SEL and SELB each delayed by three `buf_2` removed the step: x1's
edges at +221 and -1032 ps lay 34.8 and 31.6 ps off the line. But the output's error over the last
ten windows rose to 65.9 to 98.5 ps (8.9 ps rms), and the spurs fell to -26.80 dBc at CLK_OUT and
-27.33 dBc at the mux output (from -31.28 and -30.07). In that run SEL opened about 140 ps before
x3's own rising edge (x3 rose 418 ps after the undelayed SEL), so the window still replaced the
edge, and the replaced edge carried the whole offset of the single-ended detector, where the loop
still settles.

## At the trimmed code

With the loop bench's trim search (note on the loop's trim search), HOLD low, the clean-clone
sign-off run of 3f49891 gives `detector_offset_ps` -8.4, -5.4 and +2.5 ps, `lock_error_ps` 21.0,
3.7 and 20.6 ps, the output's spread 3.7, 1.7 and 10.8 ps rms and `spur_dbc` -32.3, -37.5 and
-26.5 dBc at tt, ss and ff (TRIM -4, +11 and -3), with `min_pulse_pct` 42.36% and `power_mw`
7.776 mW. So the detector sits at the output's zero and the lock rows are met, while the ff spur
and the ff spread got worse than with TRIM 0 and HOLD high (-29.13 dBc, 5.9 ps rms).

## A select that waits for x3 low (tried, taken back)

The window's open was gated on HL, "x3 has been low in this window": SQF, the window flop's input
to the SEL gate, became the `nor2` of SQB and HL inverted, so SQB still ends the window at once.
One loop bench run at ff with the armed copies was stopped after its first-error decks. In them
SEL rose 512 ps after x3's falling crossing and 130 ps before x3's rising one (REFD 255 ps after,
the first window after the aligned one, ff, band 2). So the gate did delay the open, but through
SQD, the window flop's output two inverters on, which HL waits for, not through x3: x3's crossing came long
before. At the SEL edge x3N stood at 1.336 V against REFDN's 1.657 V, so the N half still takes a
step of 0.32 V, now the two inputs' swings, not a half-finished edge. And the slot the open must
land in shrinks at the slow corner: at ss and N = 18, x3 rises only 140 ps after SEL in the start
run, so a delay of the size the gate adds at ss (four gates) would open the window after x3's edge
and replace nothing. The gate was taken back before the run's lock decks ended; the ff spur with
it was not measured.

The two mux inputs differ in swing (x3N peaks at about 1.34 V at ff, REFDN settles at 1.66 V over
its 10 ns half), so a swap anywhere in x3's low half steps the N half's input. The next things to
try are a reference drive whose high level follows the ring's swing, or a mux that hands the N
half over only at the replaced edge.
