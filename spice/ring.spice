* ring: three vco_stage cells and the edge-replacement mux

.subckt ring REFP REFN SEL SELB VCTRL B0 B1 B2 B3 X1P X1N X3P X3N VDD VSS

* mux on the stage-3 net: A = the ring's own x3, B = the reference
xmux X3P X3N REFP REFN SEL SELB MP MN VDD VSS rmux

* Every cell is non-inverting, so the loop takes its one inversion at stage 1's primary input.
* The feed-forward inputs take the same sense as the primary they lead: stage 1 sees -x2
* (two delays ahead of -m, through stage 3 and the mux), stage 2 sees -m, stage 3 sees x1.
xstage1 MN MP X2N X2P X1P X1N VCTRL B0 B1 B2 B3 VDD VSS vco_stage
xstage2 X1P X1N MN MP X2P X2N VCTRL B0 B1 B2 B3 VDD VSS vco_stage
xstage3 X2P X2N X1P X1N X3P X3N VCTRL B0 B1 B2 B3 VDD VSS vco_stage

.ends ring
