# clkmux: output stuck with the reference parked

In the second mismatch sample of the `dcc` bench at tt (schematic, reference input of the mux held
low, BYPASS and LOS low) CLK_OUT never toggled, while the corrector's own output ran at 49.4%.
The first sample of the same run was normal.

The mux's enables have no power-up state. The operating point of that sample put the reference
side's flop and latch at one (ENB high) and the MDLL side's at zero. The MDLL side waits for ENB
to fall, and ENB can only fall on the reference's own edges (its flop samples on the rising edge,
its latch opens while the reference is low) or when LOS clears it. With the reference parked and
LOS low, neither happens, so the mux passed the parked reference for the whole run.

The `clkmux` bench shows the same power-up state at ss (schematic): CLK_OUT followed the reference
until its first fall at 13 ns and took the MDLL clock at 15.7 ns.

In the chip the reference runs from power-up, and the reference side lets go within two reference
periods (40 ns), before the sequencer leaves RESET. Where the reference is absent at power-up,
CLK_OUT stays still until the logic raises LOS, which it only does in ACQUIRE and LOCKED. The
`dcc` bench now runs the reference at 50 MHz as the chip does. A reset of the mux from RSTB
(reference side cleared, MDLL side set) would remove the case altogether, but it needs a port that
`mdll_core` does not wire yet, and stays open.
