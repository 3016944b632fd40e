# se2d: pass gate too weak for a rising input

With the always-on pass gate at pMOS W=1 and nMOS W=0.5, OUTP came 19.0 ps after OUTN on the
falling edge of IN (testbench `conv_se2d`, tt, se2d schematic). On that edge node A rises, and the
pass gate carries a rising edge mostly through its pMOS, which was weaker than the nMOS of the
complement inverter it has to match. Widening the pMOS to W=2 brought the falling edge to 5.5 ps,
but the ss corner then showed 10.7 ps on the rising edge, where the nMOS of the pass gate carries
the edge. With the nMOS at W=0.6 the skew is within 7.4 ps at tt, ss and ff.
