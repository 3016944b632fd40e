# seldiv: window end too late after the reference edge

The first cut ended the window 446 ps after REFC rose (block testbench, tt, N = 16, 800 MHz). The
window must close before x3 falls, half a ring period after the reference reaches the mux, and REFC
already lags the mux input by the d2s delay. At 900 MHz that leaves about 435 ps, so the first cut
would have let the mux pass a falling x3 and cut a pulse short. Clock chains of their own for the
end flops brought it to 362 ps.

The end no longer goes through flops. Two set-reset gates (HL, RL) record that CK3 and REFC have
been low since the window opened, and a NAND2 on each input with an o211ai takes SEL down through
the NOR2 that drives it. The block testbench (tt, N = 16, d2s stand-in 300 ps) gives 275 ps from
REFC to SEL falling in the aligned window.

This is still too slow in the loop. In the closed-loop transient (loop bench, tt, schematic, pfd,
cp, dcc, clkmux and outbuf behavioural, 12 reference periods) SEL falls 543 to 554 ps after the
later of the two edges at the mux, while x3 falls 447 to 500 ps after it. The reference then holds
m high 55 to 95 ps past the ring's own falling edge, which stretches that half-period. A further
cut of about 150 ps is needed, and the path through the d2s copy takes most of the budget.

The end now comes from the ring's own nets, with no d2s copy in the path (see the note on the window end sensed through the d2s copies).
