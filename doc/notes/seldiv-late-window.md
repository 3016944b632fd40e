# seldiv: window opened after the ring's own edge

In the first closed-loop transient (tt, schematic) SEL reached the mux about 0.27 ns after the
ring's own Nth rising edge of x3 (x3 rising at 61.39 ns, SEL rising at 61.66 ns). The ring's edge
passed the mux in every window, and the reference edge then landed in a half-period the ring had
already left, so the loop never took the reference.

The block opened SEL on a falling edge of CK3, which is x3 after a d2s copy. The d2s delay (about
250 to 390 ps at tt) and the flop, gates and driver behind it (about 460 ps) added up to more than
the half-period of x3's low phase (625 ps at 800 MHz), which is the only time SEL may rise. The
block testbench had no d2s delay in its ring stand-in, so it did not show the problem.

SEL now opens on a falling edge of CK1, the ring's x1 tap after the output path's d2s copy. x1
leads x3 by two stage delays (about 300 ps at 800 MHz), which roughly cancels the d2s delay, so the
falling edge of CK1 arrives near the time x3 falls at the mux. The SEL flop has a clock buffer of
its own, the counter runs on the same edges, and SEL is driven by a single complex gate and an
inv_4. The testbench stand-in now has x1 and x3 taps and a d2s delay on CK1, CK3 and REFC, and it
reports where SEL rises inside x3's low half-period.

The window now opens on x1 itself, with no d2s copy in the path (see the note on the window end sensed through the d2s copies).
