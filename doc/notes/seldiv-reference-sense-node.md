# Reference sense after the reference path grew

`seldiv` takes the reference one stage ahead of REFD, at `refdrive`'s input, so that its end
gate sees the reference edge in time. It was built while `refdrive` took REFP and REFN from `se2d`
directly. The reference path then grew to three stage copies (`refpre1`, `refpre2`, `refdrive`),
and REFP and REFN moved three stage delays ahead of REFD. Left on REFP and REFN, the sense would
have ended each window about two stage delays early, before REFD had reached the mux.

The sense now takes RF2P and RF2N, `refdrive`'s input, in `mdll_core` and in the seldiv bench's own
reference path, which is wired as the core's.
