# rmux: one gate level latched the ring's common mode

The first mux was a single AOI22 on each side. In the ring with three stages (prototype deck of
the stage and mux before the schematics, tt, six bands at three VCTRL values) the ring stopped at 15 of
the 18 points with X1P held between 8 and 24 mV. Every stage inverts its common mode (both nMOS turn
on together), so with one inverting level in the mux the common mode saw four inversions around
the loop and latched, while the differential loop never got going. An inverter after each AOI
makes the mux non-inverting in common mode, so the common-mode loop has three inversions and
cannot hold. With the two-level mux the ring ran at every point. Note that a single-level mux
would need a common-mode fix in the stage instead.
