# se2d: the reference reached the mux through a stage with the wrong feed-forward input

The first core drove REFD from one copy of the ring's stage (`xrefdrive`) whose primary and
feed-forward inputs both took the CMOS edges from `se2d`. The ring's stage 3, which makes x3 on
the mux's other input, takes x2 on its primary input and x1, one stage delay earlier and with the
ring's own swing, on its feed-forward input. REFD and x3 therefore had different slopes and common
modes, and the two `d2s` copies turned that into different delays. The loop settled about 45 ps
off at the mux inputs with TRIM at zero (loop bench, tt, schematic), and the trim, which only
sees the detector after the `d2s` copies, cannot remove that part.

The reference now passes through three stage copies wired as the ring's stages are: the first
takes the `se2d` edges on both inputs, the second takes the first's output and the `se2d` edges,
and `xrefdrive` takes the second's output on its primary input and the first's on its
feed-forward input, as stage 3 takes x2 and x1. Both mux inputs carry the same loads: one `rmux`
input, one `d2s` copy, and after each copy the same gates of `seldiv` (an `inv_1`, a `nand2_2`
and the `and2_1` of the window).

On the detector-and-pump bench (tt, schematic, no mismatch) the two `d2s` copies then differ by
2.6 to 3.4 ps between the mux inputs and the detector over errors of -30 to +30 ps, the REF side
being faster. The two extra stages run at 50 MHz and are biased from VCTRL and the band code like
the ring's.
