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

- **The step.** An operating-point deck of the pump at the lock voltage gives the trim DAC's
  current at codes +1 and -1 and the pump's up and down currents. One code then moves the settled
  detector error by the mean DAC step over a reference period against the mean pump current
  (`trim_lsb_predicted_ps`). The decks' own detector errors give the step as it is
  (`trim_lsb_measured_ps`).
- **Where each deck starts.** The lock run starts where the first window's detector error is zero,
  on the line through three pump-off first-error decks. A deck at code c starts on the same line
  where the first error is c steps, since in an MDLL a settled phase error is a settled frequency
  error over one reference period. Each deck then starts near where it settles.
- **The codes.** Codes -1, 0 and +1 run side by side. The logic steps one code at a time from 0,
  and SIGN's majority changes once along the codes, so the bench need not walk: where the turn
  lies outside the first three codes, one more round runs three codes in a row about the code
  where a code's mean detector error reaches SIGN's threshold. That threshold lies between the
  errors that gave SIGN 0 and 1 where the windows show both, and otherwise past them all, at the
  detector's zero where that is past them. A turn more than about four codes from the prediction
  is not reached; the bench then says so and judges the rows at the last code run toward it.
- **The rows.** The logic comes to rest stepping between the two codes either side of the turn
  (or holding at a code whose majority is a tie). The rows take the worse of the two: the run's
  figures come from the deck with the larger `lock_error_ps`, `spur_dbc` is the larger of the
  two decks', and run `pair` prints the other code's figures. Run `untrimmed` prints code 0's.
  Run `trim` prints the step, each code's SIGN count and detector error, and
  `untrimmed_output_ps` and `trimmed_output_ps`, the settled error at the mux output at code 0 and
  at the code reported.

`tests/test_loop_trim.py` runs the search on a made-up core whose SIGN turns at a known error and
checks that it rests where the logic, stepping from 0, would.
