# Loop: reference and ring edges at different swings

The `d2s` bench (tt, schematic) put the converter's delay at 239 ps for a full-swing input and at
243 to 394 ps for the ring's swing, depending on its common mode (0.5 to 1.3 V). With `se2d`
driving the mux's reference input at full swing, `d2s_ref` and `d2s_fb` would have differed by up
to 150 ps, and the loop would have nulled the error at the detector while leaving that much at the
mux inputs, far outside the trim's reach.

The cause was a path mismatch of the kind the design review's R2 row warns about: equal cells are
not enough when their inputs differ. The fix is a copy of the ring's own `vco_stage` between
`se2d` and the mux (`xrefdrive` in `mdll_core`), with the feed-forward inputs tied to the primary
ones and the loop's VCTRL and band code. The reference now reaches the mux and `d2s_ref` with the
ring's swing, common mode and slope at every corner and band.
