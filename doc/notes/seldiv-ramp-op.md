# seldiv: false operating point in the ramp resistors

In the first run of the block testbench (tt, N = 16, held-ring stand-in) SEL never rose. The ramp
node RX sat at 9.8 V and the node between R1 and R2 at -320 V from the initial solution onwards, so
the ramp comparator reported a time-out all the time and reset the window flop. The same cell gave
a clean operating point (RX at 0 V) in a deck without the testbench's ring.

The cause was the testbench's `.ic v(x3)=1.8`, which started the ring stand-in. With the initial
condition in place, ngspice accepted a non-physical initial solution inside the voltage-coefficient
terms of the `res_xhigh_po` model, although the discharge transistor on RX was on.

The loop deck sets `.ic` on the ring, VCTRL and the duty corrector, so the ramp no longer uses a
resistor. RX is charged by two pMOS current sources (one alone in the aligned window, both in ACQ)
and emptied by an nMOS between windows, all switched by the same logic signal. Nothing in the
ramp can carry a solution outside the rails. The testbench starts its ring stand-in with a 200 ps
kick rather than an `.ic`, and a copy of it with `.ic` on the stand-in's x1 and x3 is used to check
RX in the initial solution.
