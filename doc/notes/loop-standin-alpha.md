# loop: the stand-in settling run's alpha, and alpha on transistors

## Failing case

The loop bench's settling run put a behavioural ring and `seldiv` into an otherwise transistor
core deck, fitted on the core deck at each corner, and started from the searched preset. Its
decay gave an alpha of 0.0854, 1.3351 and 0.3303 at tt, ss and ff against 0.1688, 0.1423 and
0.1743 predicted from the ring's gain, the pump's current and VCTRL's capacitance (loop bench,
clean-clone sign-off run of 575b572, schematic). At ss the stand-in loop overshot every period.

## Cause

Only the stand-in ring was fitted (its f(VCTRL), swing and common mode). The stand-in `seldiv`
kept its own delays, so its window and its REFW and FBW edges sat where the transistor cell's do
not, and the detector saw a different error from the one the mux replaced. The run also cost about
as much CPU a period as the transistor lock run, so it stayed at 12 periods and never settled.

## Fix

The settling run and its stand-ins are gone. The loop's alpha is now taken on transistors, from
the decay of the errors in the N = 18 start run, which begins at the searched preset code and goes
through the aligned window into acquisition as the product does. Beside it the bench predicts
alpha where that run settles: the lock voltage and kappa on the line through the search's two free
runs nearest N f_ref, the pump's current held there, and the pump's capacitor plus the stages' load.

| run | alpha from the decay | alpha predicted | gap |
|---|---|---|---|
| start, N = 18, band 5, tt | 0.1298 | 0.1607 | -19.2% |
| lock, N = 16, band 4, tt | not fitted (starts at lock) | 0.1688 | |

(loop bench, tt, schematic, `signoff sim`, 10 periods of the start run.) The lock run's own
figures came out as before to the last digit (`lock_error_ps` 47.59, `detector_offset_ps` 41.5).
The start run's decay mixes the pull-in from about 4% fast with the linear decay, so the fit
reads a little low. The specification's allowance of a settling run with a behavioural oscillator
and dividers is therefore not used, and `signoff/pending` lists it as `settling_run`.
