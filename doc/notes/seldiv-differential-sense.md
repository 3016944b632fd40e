# seldiv: mux copies read across their halves as the detector's senses (tried, not kept)

## Design

The detector now takes REFW and FBW from a copy of the mux itself. Each mux input drives a
quarter-scale copy of `rmux`'s input stage inside `seldiv` (FB copy on X3P and X3N, REF copy on
RDP and RDN). The selected stacks have their enables tied on, the other input's stacks hang on Q
with their enables off, and the keeper, the output inverters and a quarter of the mux's load (one
stage-1 nMOS gate, one stage-2 pMOS gate and 2 fF of wire on each output) are there as in `rmux`.
A self-biased complementary pair then compares the copy's two Q nodes, and an `inv_1` and the
existing `nor2` give the detector its edge. The two copies and their comparators are the same
devices, so whatever the mux does with x3's low common mode and with the reference's fuller swing,
each copy does the same with its own input.

| part | devices | why |
|---|---|---|
| stacks | pMOS W = 3, nMOS W = 1.5, L = 0.15 | a quarter of `rmux`'s, about 7 fF on each mux input net |
| keeper | pMOS W = 0.5, nMOS W = 0.42 with L = 0.25 | a quarter of `rmux`'s |
| output inverters and load | W = 3.5 and 1.75, load nMOS 2.75/0.3 and pMOS 4.125/0.2, 2 fF | the Q nodes see what the mux's Q nodes see |
| comparator | pairs W = 3 (n and p), tails W = 6, on QP against QN | decides midway between the halves (see the tries below) |

The window logic still runs on the single-ended `inv_1` senses, since its end margin at ss has no
room for the copies' delay. The copies put REFW 320 to 455 ps and FBW 425 to 495 ps after the mux
inputs, so both now rise after SEL has fallen. The detector's own window is therefore held open
longer. In `pfd`, WINX rises with WIN and falls six inverters and an `or2` after it. In `seldiv`,
the pump gate WGB opens with SEL and closes eight inverters and an `and2` after it, so that a late
REFW or FBW still gets through. The mux's SEL is unchanged.

A window without a reference pumps from FBW's rise until WINX falls, which is t_lock + (WINX's
delay after SEL) - (FBW's delay after x3). WINX's delay must therefore stay under FBW's at every
corner, and the table gives both. In the runs below a window without a reference would pump for
t_lock less 115, 66 and 180 ps at tt, ss and ff (the single-ended senses gave t_lock less 300 to
335 ps).

## Runs

Hand runs of the loop bench's core deck (`core_deck` of the loop bench with signoff's corner
headers), N = 16 in the band the loop bench picks, LOCKED codes (ACQ = 0), pump on, TRIM 0, HOLD
high, 8 reference periods, schematic, the committed `seldiv` and `pfd`. The start VCTRL was set
from a free run of the core deck with the new cell near 800 MHz and the first windows of the runs
before, so that the error at the mux inputs in the first window after the aligned one is small.
Errors are means over the last five windows, positive when the reference leads. "detector -
output" is `detector_offset_ps` as the loop bench computes it.

| corner | band | start VCTRL (V) | first error at mux inputs (ps) | mux inputs (ps) | output (ps) | detector - output (ps) | SEL fall after the later of REFW, FBW (ps, least) | WINX fall after the later (ps, least) | REFW after REFD (ps) | FBW after x3 (ps) | WINX after SEL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0.9061 | 6.7 | -26.4 | 26.9 | -4.6 | -48.2 | 262.8 | 381.6 | 430.3 | 314.8 |
| ss | 6 | 0.8712 | -2.0 | -52.6 | -8.6 | -6.5 | -11.0 | 413.4 | 453.7 | 491.3 | 425.6 |
| ff | 2 | 0.9135 | 0.2 | -69.2 | 29.7 | 6.5 | -52.9 | 191.7 | 322.1 | 427.5 | 247.4 |

Over all eight windows "detector - output" stays between -9.1 and -1.3 ps at tt, -7.7 and -4.3 ps
at ss and +4.3 and +9.6 ps at ff. The same runs with the single-ended senses gave 42.8, 61.4 and 41.0 ps (same deck, old cell, from 0.9189, 0.875 and 0.912 V), against
41.5, 56.8 and 37.5 ps from the loop bench.

SIGN and LDET work as before. SIGN reads 1 while UP is the wider pulse and turns to 0 in the ss
run once the detector's error goes negative, and LDET falls once the error is inside the lock
window.

In a free run of the core deck at tt (band 4, VCTRL held at 0.899 V) the ring ran at 801.06 MHz
with the copies and at 811.58 MHz with the single-ended senses, so the copies cost the ring 1.3%
of its speed. The bands' overlap has to absorb that, and the ring bench, which loads the ring with
the `d2s` copies only, does not see it.

The `seldiv` bench at tt (schematic, one run with each cell) gives the window's own figures. The
copies' load slows its ring by 1.35%, and the comparators' crossover current doubles the cell's
supply power.

| figure | single-ended senses | mux copies |
|---|---|---|
| ring, MHz | 919.2 | 906.8 |
| end_margin_ps | 169.9 | 181.1 |
| end_delay_ps | 273.1 | 287.8 |
| open_margin_ps | 274.6 | 284.4 |
| timeout_aligned_ns, timeout_acq_ns, timeout_lock_ns | 17.92, 4.96, 0.597 | 17.93, 4.96, 0.582 |
| count at the ring's fastest, on a driven 1.8 GHz clock | 18, 16 | 18, 16 |
| seldiv supply power, uW | 331.1 | 708.1 |

## Tries that failed

Each try was a set of hand runs as above. The comparator was sized between them by replaying the
mux inputs recorded in a hand run into the copies and comparators alone (PWL sources). The replays
gave the sign and rough size of each change, and came within 12 ps of the hand runs.

Detector - output (ps), last five windows:

| try | tt | ss | ff |
|---|---|---|---|
| comparator (W = 2.5 and 5) on the copies' outputs OP and ON | +27.5 | +23.9 | +19.1 |
| comparator (W = 2 and 4) on Q | -14.1 | -17.0 | -5.9 |
| comparator (W = 3 and 3) on Q, WINX eight inverters late | -3.0 | -6.0 | +2.6 |

The copy itself follows the mux. Timed at its outputs the way the bench times the mux output, the
copies with the comparator on their outputs came within 4.4, -0.9 and -8.2 ps of the output at tt,
ss and ff in the replays. The comparator is what moves the zero. On x3 the copy's P half (QP,
driven by X3N falling) switches 43 to 88 ps before its N half, while the reference copy's halves
part by 7 to 8 ps (replay of the tt run in the table). X3N falls from only 1.41 V, so the pMOS data
device it drives is close to on before the edge. The pair's nMOS to pMOS ratio sets where between
the two halves' crossings it decides. With the pMOS twice as wide it read x3 6 to 17 ps early, and on the outputs it read x3 19
to 28 ps late. Equal widths on Q put it within 7 ps of the output.

With WINX eight inverters after SEL, WINX's delay at ss (498 ps) was 6 ps longer than FBW's delay
(492 ps), so a window without a reference would have pumped 6 ps past its time-out. Six inverters
leave the margins in the table.

## The loop bench with the copies, and why the cell was taken back

The loop bench then ran with the copies at tt, ss and ff (`signoff sim`, lock run of 20 periods
and the start runs, schematic, TRIM 0). The figures below were read from each run's own
waveforms with the bench's functions, since the runs were stopped before their model
comparison. The detector's zero now sits at the output's, and the lock row is met at every
corner. Two rows that the single-ended senses met are missed, so the cell was taken back.

| corner | detector - output (ps) | lock error at the output (ps) | settled output error (ps) | spur from the output's edges (dBc) | shortest start pulse, N = 18 and 12 (%) | alpha from the N = 18 start run |
|---|---|---|---|---|---|---|
| tt | -6.7 | 22.8 | 10.7 | -30.18 | 41.77, 45.91 | 0.114 |
| ss | -6.3 | 17.9 | -14.4 | -31.11 | 43.66, 44.51 | 0.062 |
| ff | +3.9 | 17.5 | 5.4 | -29.16 | 41.56, 36.38 | 0.147 |

With the single-ended senses the same rows were 47.59, 1.53 and 64.87 ps (lock), -30.69, -33.48
and -30.89 dBc (spur) and 42.28, 43.39 and 41.96% (shortest start pulse), clean-clone sign-off
run of 575b572.

- Row `ref_spur_loop` misses at ff (-29.16 dBc against -30). The lock run still starts where the
  first window's error at the mux inputs is zero, which is 64, 47 and 94 ps from the output's
  zero at tt, ss and ff. The loop is still settling over the last ten periods that the spur is
  taken from (output errors 17.5 down to -4.1 ps at ff).
- Row `runt_start` misses at ff and N = 12 (36.38% against 40%).
- The start runs pull in more slowly. At ss the error falls from -420 to -316 ps over three
  periods (alpha 0.062 against 0.142 predicted), because a large error's later detector edge comes
  some 400 ps after the mux input and the held window cuts its pulse short.

Three mends would have to come with the cell: the lock run started where the detector's own error is
zero, a detector window that cannot cut a large error's pulse, and the N = 12 start at ff run
again to find the runt's cause.
