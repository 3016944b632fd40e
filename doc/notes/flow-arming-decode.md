# flow: the loss watcher's arming crossed from a decode, not a flop

`arm_search` is decoded from the sequencer's state and went straight into its two-flop
synchroniser in the DIV domain. The flow showed it as the worst crossing (-0.58 ns against the
1.5 ns bound then set, slow corner), through an `or3b` and a `nor2`. The timing was the smaller
problem: a decode can glitch while the state moves, and a synchroniser can catch the glitch as a
real arming.

`thorn_logic` now registers `arm_lock`, `arm_search` and `in_hold` on the logic clock before they
cross, so each synchroniser takes a flop. Arming moves one REF period later, well inside the
windows that the loss detector needs. The logic bench gives the same result as before (17 cases,
2 failed checks, both in `ramp_n18`, model, tt parameters).
