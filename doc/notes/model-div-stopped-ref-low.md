# model: DIV stopped while REF was low

With REF stopped low in LOCKED, the logic never raised LOS (logic bench case `ref_stop_low`, the
logic around the model with parameters from the block characterisation at tt, N = 16: no LOS
within 100 reference periods). The case with REF stopped high flagged it after 2.5 periods.

The first `seldiv_model` opened the aligned restart that follows a MISS at the next falling x3
with REF low, without waiting for its count. With REF gone low for good, every window timed out,
raised MISS and started another aligned window straight away, about 12.6 ns later. Each window
reset the count at x3's edge, so the count never reached N/2 and DIV stayed low. The loss
detector runs on DIV, so it stopped with it. A `seldiv` built the same way would do the same.

The aligned restart now opens when its count is due, like any other window, and only its
time-out and the detector's hold-off are those of an aligned window. INJ_EN's rising edge still
opens an aligned window at once. With this change the logic flags the loss with REF stopped low
(lock bench, tt, model with the tt block characterisation, N = 12 to 18), but only after 3.09
periods at N = 18, over the 3 periods allowed. The second MISS waits for the aligned restart's
12 ns time-out, since the aligned window must wait half a reference period and 2 ns for a REF edge
that may come late (the plan's finding R21). That remaining miss is in the note "model: loss of
reference flagged late with REF stopped low".
