# Loop: trim decks started settled

## Failing case

The trim search judged each TRIM code on SIGN's majority over the last 16 windows of a 20-period
lock deck, but the decks had not settled. In the clean-clone run of 88f6c98 the detector's error
at tt and ff still fell by 0.4 to 0.9 ps a window over the last ten windows, so the majority
counted too many ones (note on the loop's trim search).

## Cause

The reference copies' node VCTRLR follows VCTRL through about 100 ns (20 kohm into 4 pF and the
copies' gates). The deck's operating point put VCTRLR at VCTRL's `.ic`, but VCTRL drops by 5 to
7 mV within a nanosecond of its release and then runs lower. VCTRLR then crept down through five
or so windows, the reference path's delay moved with it, and the detector's error followed. A hand
run of the tt deck at code -6 with only VCTRLR's start moved to the running VCTRL (898.3 mV against
903.8 mV) held the detector within -4.4 to +0.1 ps from the second window, with SIGN low in 16 of
16 windows, where the bench's deck had gone from +14.8 to -0.7 ps with SIGN high in 11.

## Fix

Every lock deck now sets VCTRLR and the corrector's slow nodes (VC and its average) with VCTRL.

- Code 0 starts VCTRLR where VCTRL runs after the aligned window. The three first-error decks
  print their running VCTRL between the aligned window's close and the next window, and a line
  through them gives it at the lock deck's start (`vctrl_running_v`).
- The two codes of the next round start from code 0's end. VCTRL and every slow node are taken as
  their time means over the deck's last five reference periods, and VCTRL and VCTRLR are both
  moved by the VCTRL that the code's predicted shift asks for. A time mean is needed because
  VCTRLR sampled at SEL's rise reads 1 to 1.5 mV high, since the copies kick it at REF's edges.
- A code's SIGN majority counts only where the output error's least-squares slope over the 16
  judged windows is under 0.25 ps a window (`judged_slope_ps`). The search accepts a code only
  where it and its neighbour, both settled, have majorities of opposite sense, or where a
  settled deck holds. Otherwise `trim_turn_found` is 0 and the rows take the worse of the two
  codes between which the turn lies, or the last code run toward it.

`tests/test_loop_trim.py` runs the search on made-up cores whose settled error follows the DAC's
shift at 1.05, 1 and 0.7 of its prediction. It also holds cores still moving, whose majority must
not be taken. The misses stay in as expected failures.

## Runs

Loop bench, `signoff sim` at one corner each, schematic, KLU with the 15 ps step. The slope is
the output error's slope over the judged windows, in ps a window.

| corner | code | SIGN high of 16 | detector error, last 10 (ps) | slope | settled |
|---|---|---|---|---|---|
| tt | 0 | 16 | +7.9 | -0.039 | yes |
| tt | -4 | 0 | -1.8 | -0.053 | yes |
| tt | -5 | 0 | -3.0 | -0.040 | yes |
| ss | 0 | 0 | -23.3 | +0.561 | no |
| ss | +20 | 6 | +2.8 | +0.731 | no |
| ss | +21 | 12 | +4.1 | +0.730 | no |
| ff | 0 | 16 | +8.8 | +0.415 | no |
| ff | -3 | 15 | +4.5 | +0.149 | yes |
| ff | -4 | 13 | +3.5 | +0.224 | yes |

At tt the turn lies between codes 0 and -4, at ss between +20 and +21, and at ff past -4. So the
search found no accepted pair at any corner, and `trim_reach` stays in `signoff/pending`. The
pair decks at ff settled. The pair decks at ss did not, and neither did code 0 at ss and ff.

Reading the unsettled decks window by window shows two things that the settled start does not
cover.

- **The second window.** With VCTRL nearly still, the error falls from the first window to the
  second by 37 to 40 ps at ss (code 0 from +1.0 to -39.3 ps at the mux output, code +20 from +12.9
  to -23.8 ps) and by about 10 ps at ff. The first window follows the aligned restart, and the
  second the first replaced edge. The first-error decks aim the start at the first window, so each
  deck then recovers at the loop's own rate. At ss that took until about window 8, and the judged
  windows begin at window 5.
- **Code 0's own settled error.** Code 0 starts where the first window's detector error is zero,
  but it settles at -23 ps at ss and +9 ps at ff. The first window of the lock deck, with the
  pump on and HOLD low, also came out at -5.3 and -15.3 ps, where the pump-off decks put it at
  zero. A slow swing of about +-2 ps with a period near 12 windows stays after that at ss.

The measured step a code was 2.19 ps at tt (between settled decks), 1.30 ps at ss and 1.32 ps at
ff (from code 0's unsettled mean), against 2.06, 1.57 and 2.78 ps that the DAC's current gives.
The prior scale of 0.75 stays.

The rows stayed where they were: `lock_error_ps` 12.38 and 5.33 ps at ss and ff, and `spur_dbc`
-40.95 and -28.08 dBc. `ref_spur_loop` and `model_match` are missed at ff as before.

The clean-clone sign-off runs of af786fb and 1aebce2 (`.ci/run`, empty HOME) gave the table
above to the digit at every corner. At tt the rows take the worse of codes 0 and -4, which is
code 0: `lock_error_ps` 14.59 ps and `spur_dbc` -30.59 dBc, both met, against 13.70 ps and
-31.67 dBc at code -6 in the run of 88f6c98, where the unsettled decks had put the turn.
