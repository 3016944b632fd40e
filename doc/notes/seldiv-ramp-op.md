# seldiv: false operating point in the ramp resistors

In the first run of the block testbench (tt, N = 16, held-ring stand-in) SEL never rose. The ramp node
RX sat at 9.8 V and the node between R1 and R2 at -320 V from the initial solution onwards, so the
ramp comparator reported a time-out all the time and reset the window flop. The same cell gave a clean
operating point (RX at 0 V) in a deck without the bench's ring.

The cause was the bench's `.ic v(x3)=1.8`, which started the ring stand-in. With the initial condition
in place, ngspice accepted a non-physical initial solution inside the voltage-coefficient terms of the
`res_xhigh_po` model, although the discharge transistor on RX was on. Without the `.ic` the same
deck solves to RX at 0 V.

The ring stand-in is now started by a 200 ps kick added to its inverter input, and the deck has no
`.ic`. Any deck that contains seldiv should avoid `.ic` for the same reason, or else check RX and RM in
its initial solution.
