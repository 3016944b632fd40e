# flow: DIV timed at the ring's fastest left no time for the loss watcher

DIV was first timed at its fastest, N = 12 with the ring at 1974 MHz (ring bench `fmax_mhz` at
ff, the top band at the compliance edge): a 6.08 ns period, high for 1.52 ns. At the slow
corner with the 5% derate three kinds of path failed: the loss watcher's falling-edge flag
(`ref_watch.los_fall`, -1.30 ns), its rate judge for a returning reference (`steady_edges`,
-3.52 ns), and the search's band update on the logic clock in HOLD (-2.02 ns). No flop and
gate fits in 1.52 ns at ss.

Those paths only act near lock. The falling-edge flag is armed in ACQUIRE and LOCKED, and the
logic runs on DIV only in HOLD, with the codes the loop held. There the ring lies within the
search's start window of N times REF, so DIV is now timed at N = 12 with the ring 10% fast of
that (18.18 ns, high for 4.55 ns), the high phase that the loss watcher's rising-to-falling paths
see. What does run at the search's fast bands, the DIV side of the search's counter and the
watchdog, keeps DIV's period at the ring's fastest through `set_max_delay` from each edge of DIV.
