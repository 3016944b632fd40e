# Loop: the lock run at the TRIM code the logic reaches

Until now the lock run held TRIM at 0 and HOLD high, codes the product leaves as soon as LOCKED
rises: once locked, `thorn_trim` moves TRIM one code a decision against SIGN's majority over 16
periods, and HOLD falls so that the duty corrector runs. Rows `lock`, `lock_typical` and
`ref_spur_loop` were therefore figures of a loop the product does not run.

## How the loop bench finds the code

Each trim deck is the lock run (core deck, N = 16, LOCKED codes, pump on, 20 reference periods,
schematic) at one TRIM code with HOLD low. It saves SIGN and reads it once a window, 3 ns after
SEL falls, past the detector's late edges. The logic's decision at that code is the majority of
the last 16 samples: more than 8 ones (REF leading) steps down, fewer steps up, 8 holds.

- **The DAC's shift.** An operating-point deck of the pump at the lock voltage gives the trim
  DAC's current at every code and the pump's up and down currents. A code then moves the settled
  detector error by its current less code 0's over a reference period, against the mean pump
  current. The DAC is binary, so the carry from -1 to 0 is the largest step (25.7 nA against
  12.0 nA for 0 to +1 at tt, first runs of this bench). The figure `trim_lsb_predicted_ps` is the
  step from 0 to +1, and `trim_lsb_measured_ps` the decks' own, from their detector errors.
- **Where each deck starts.** The first-error decks that place the lock run's start run with HOLD
  low, as the lock decks do. Every deck also sets VCTRLR and the corrector's slow nodes (note on
  the settled trim decks). A deck at code c starts where it is predicted to settle: TRIM 0's
  settled detector error plus the code's shift, along the line of the three first errors, since in
  an MDLL a settled phase error is a settled frequency error over one reference period.
- **The codes.** Where TRIM 0 settles is the model's untrimmed offset at the corner, the error at
  which a window's charge and a period of the pump's idle current cancel, from the corner's
  committed parameters (`model/params_CORNER.txt`). The first round runs, side by side, the two
  codes between which that offset plus three quarters of the DAC's shift reaches SIGN's threshold,
  taken at the detector's zero since no deck has run yet. The logic steps one code at a time from
  0, and SIGN's majority changes once along the codes, so the bench need not walk. A later round
  would run two codes about the point where a line through the decks run so far (settled detector
  error against the DAC's shift) reaches the threshold, which lies above every error that gave
  SIGN 0 and below every error that gave 1; no later round runs in the bench, since each is a whole
  lock deck long on its longest chain. Where the turn is not among the codes run, the bench says so
  and judges the rows at the last code run toward it, from which the logic would step on. The
  search's test also runs it with two more rounds.
- **The rows.** The logic comes to rest stepping between the two codes either side of the turn
  (or holding at a code whose majority is a tie). The rows take the worse of the two: the run's
  figures come from the deck with the larger `lock_error_ps`, `spur_dbc` is the larger of the
  two decks', and run `pair` prints the other code's figures. Where code 0 is among the codes
  run, run `untrimmed` prints its figures and run `trim` `untrimmed_output_ps`, its settled error
  at the mux output. Run `trim` prints the step, the model's untrimmed offset
  (`untrimmed_offset_predicted_ps`), each code's SIGN count and detector error, and
  `trimmed_output_ps`, the settled error at the mux output at the code reported.

`tests/test_loop_trim.py` runs the search on a made-up core whose SIGN turns at a known error and
checks that it rests where the logic, stepping from 0, would.

## First runs on the transistor core

The first runs of the search (loop bench, `signoff sim`, one corner each, schematic) showed what
the prediction must carry. Code 0 settles with the detector 12.4, -16.4 and 8.6 ps off its zero at
tt, ss and ff, so the untrimmed offset is several codes. SIGN over the last 16 windows was all 1
at tt and all 0 at ss, and 13 of 16 at ff, where the errors that gave 0 (-7.5 to -1.3 ps) and 1
(5.0 ps and up) put SIGN's threshold between -1.3 and +5 ps. At ss the step a code was 1.16 ps
against the 1.57 ps that the DAC's current against the pump's gives, so the round at codes 9, 10
and 11 fell short of the turn, and SIGN was still 0 at code 11 with the detector at -3.6 ps
(`trim_reach` in `signoff/pending`). An earlier form ran codes -1, 0 and +1 first, and the turn lay
outside them at tt and ss; its next round at ss, codes 7 to 9 at one predicted LSB a code, fell
short as well (SIGN high in 1, 3 and 4 of 16 windows).

Two things came up on the way. An operating point's solver notes can land inside a line that
`echo` writes between analyses, and one of the 64 currents was lost that way at tt, so the deck
now keeps each value in a `set` variable, which outlives its operating point's plot, and echoes
them all after the last analysis. And with HOLD low the first window's error differs from the
pump-off decks' with HOLD high by up to 28 ps at ss, so the first-error decks now run with HOLD
low as well.

## The clean-clone run

Loop bench, lock decks with HOLD low, schematic, clean-clone sign-off run of 3f49891:

| figure | tt | ss | ff |
|---|---|---|---|
| codes run | 0, -3, -4 | 0, 10, 11 | 0, -2, -3 |
| SIGN high of the last 16 at the last code | 13 | 0 | 10 |
| step a code, predicted / measured (ps) | 2.06 / 1.40 | 1.57 / 1.16 | 2.78 / 1.70 |
| settled output error, code 0 / code run (ps) | 17.7 / 13.4 | -10.4 / 1.8 | 5.4 / 1.0 |
| `lock_error_ps` at the code run | 21.0 | 3.7 | 20.6 |
| `spur_dbc` at the code run | -32.3 | -37.5 | -26.5 |

The search reached SIGN's turn at no corner, so each row is taken at the last code run toward
it. The detector's step a code came out 61 to 74% of the DAC's prediction, and at tt and ff SIGN
was still high in most windows with the detector's mean error at +5.0 and +3.5 ps. The rows `lock` and `lock_typical` are met
there; `ref_spur_loop` misses at ff.

## The clean-clone run with the 15 ps step and KLU

Loop bench, lock decks with HOLD low, schematic, clean-clone sign-off run of 88f6c98:

| figure | tt | ss | ff |
|---|---|---|---|
| codes run | 0, -5, -6 | 0, 10, 11 | 0, -4, -5 |
| SIGN high of the last 16 at the last code | 11 | 0 | 16 |
| step a code, predicted / measured (ps) | 2.06 / 1.63 | 1.57 / 1.15 | 2.78 / 1.95 |
| settled output error, code 0 / code run (ps) | 19.0 / 9.0 | -10.3 / 2.6 | 15.5 / 6.2 |
| `lock_error_ps` at the code run | 13.70 | 3.76 | 9.56 |
| `window_rms_ps` at the code run | 2.44 | 0.75 | 1.53 |
| `spur_dbc` at the code run | -31.67 | -37.20 | -27.98 |

## The decks do not settle within their 20 periods

The solver's step was cut to 15 ps and KLU now solves the decks (note on the solver's step in
the lock runs). After that change the spread from window to window is 1 to 2.5 ps rms. The trim
decks' detector errors still fall by 0.4 to 0.9 ps a window over the last ten windows at tt and
ff. This was read on the lock decks of the clean-clone run of 27f0055, loop bench, schematic:

| deck | mean (ps) | slope (ps a window) |
|---|---|---|
| tt code 0 | 12.7 | -0.60 |
| tt code -5 | 4.3 | -0.86 |
| tt code -6 | 2.9 | -0.94 |
| ff code 0 | 15.1 | -0.44 |
| ff code -4 | 5.7 | -0.45 |
| ff code -5 | 4.8 | -0.49 |

At ss the slope is under 0.11 ps a window.

What happens in each deck:

- In the first window VCTRL falls by about 2 to 3 mV from its starting value.
- Over the next five windows the detector's error rises by 10 to 15 ps, while VCTRL moves by
  about 0.5 mV. At tt and code -6 the error went from 1.6 to 11.4 ps in a hand run that started
  VCTRL 0.75 mV lower, and from 12.1 to 14.8 ps in the sign-off deck.
- The loop then takes the error back down at its alpha of about 0.13 a window.

Two things follow:

- Each deck's "settled" mean over the last ten windows still holds a few ps of this start.
- SIGN's majority over the last 16 windows is read on a falling error, so it counts too many
  ones.

In the hand run that started 0.75 mV lower (tt, code -6, KLU, 15 ps), SIGN was high in 9 of the
last 16 windows. The sign-off deck at the same code gave 11. With the same deck settled, the turn
may lie at code -6.

The first-error decks see only the first window, so they do not place the start past this
transient. Its time and size fit the reference copies' node VCTRLR: it follows VCTRL through about
100 ns, and it is still settling from the first window's fall while the reference path's delay
moves with it.

Saving VCTRLR in the decks showed it (R36 of the design review). The decks now start with VCTRLR and the corrector's slow
nodes set with VCTRL, and a code's majority counts only on a deck whose output error has stopped
moving (note on the settled trim decks).

## The first codes from the model's offset

Until the run of c15d85f the bench ran code 0 first and predicted the pair from its settled
detector error and SIGN's samples. That put two lock decks in a row on the bench's longest chain
(23 minutes each at tt on the slower machine of that session, loop bench, signoff sim) and three
lock decks a corner in the sign-off, which ran past CI's 120 minutes (note on the sign-off's run
time). Code 0's settled detector error is what the model's untrimmed offset predicts: -5.8 ps
in the code-0 deck at tt (loop bench, schematic, signoff sim, seldiv's latched close) against
-6.52 to -5.52 ps from the model over the bands (model bench, tt, schematic). The first round now
takes the model's offset in place of code 0's deck, so one round of two decks runs, and code 0 is
run only where the turn is predicted next to it. The threshold is no longer read from code 0's
windows, so in the search's test the one round reaches the turn in 11 of 55 made-up cores whose
step is the DAC's prediction less 5% and in 12 of 55 whose step is 0.7 of it, against 19 and 24
with code 0 first; the others stay in as known misses (`trim_reach`).


In the clean-clone sign-off run of 7c4adfd (loop bench, schematic) the model's offset was -5.8,
-23.0 and +0.1 ps at tt, ss and ff, and the decks ran codes +3 and +4, +19 and +20, and -1 and 0.
At tt the turn lies between +3 and +4 (SIGN high in 5 and 9 of 16), and the rows take the worse,
+4 (`lock_error_ps` 10.94, `spur_dbc` -30.95 dBc). At ss both codes step up (0 and 2 of 16), and
the earlier run's code +21 stepped down, so the turn lies between +20 and +21; the rows take +20
(9.31 ps, -37.42 dBc). At ff code 0 settled at -8.5 ps at the detector, 8.6 ps from the model's
offset, and both codes step up (0 of 16), so the turn lies past 0 (the earlier runs put it near
+4 and +5); the rows take code 0 (8.68 ps, -25.89 dBc). No deck settled under 0.25 ps a window.
