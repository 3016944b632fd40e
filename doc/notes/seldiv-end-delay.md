# seldiv: window end too late after the reference edge

The first cut ended the window 446 ps after REFC rose (block testbench, tt, N = 16, 800 MHz). The
window must close before x3 falls, half a ring period after the reference reaches the mux, and REFC
already lags the mux input by the d2s delay. At 900 MHz that leaves about 435 ps, so the first cut
would have let the mux pass a falling x3 and cut a pulse short.

Most of the delay sat in the H flop, whose clock came from the heavily loaded counter clock buffer,
and in the minimum-size NAND gates after the two window flops. H and R now have clock chains of their
own of one size (an inv_1 and an inv_2 on each input), and the two NAND gates are the _2 size. The
window now ends 362 ps after REFC on the same testbench.
