# rmux: the first mux took two stage delays

## Failing case

The first mux had an AOI22 of 1 um nMOS and 2 um pMOS and an output inverter of the same size. In a
prototype deck of the ring bench (tt, band 15, VCTRL 0.9 V, first-pass stage with a W=4 latch) the
ring ran at 850 MHz, and the delay from x3 to m was 230 ps rising and 237 ps falling, against 51 to
194 ps for a stage (about 120 ps on average). The mux is one of the four delays in the loop, so it set
the top of the range.

## Cause

The mux output drives stage 1's primary pair and stage 2's feed-forward pair plus its wire, about
45 fF in the first cut, from a 1 um nMOS.

## Fix

The AOI and the inverter were scaled up (4/8 um AOI, 7/14 um inverter in the current cell). In
the same deck, scaling the mux alone raised band 15 at 0.9 V from 850 to 939 MHz, and band 0 did not
move (409 MHz), so the span grew. The input load it adds on x3 is small, since x3 drives only the mux
and a d2s tap.

With the AOI mux and the first ring the mux delay from x3 to m was 221 ps against 155 ps for a
stage (mux bench `ring_mux.sp`, tt, band 7, VCTRL 0.9 V, 795 MHz), about 1.4 stages. The mux is
now a tri-state level and an inverter (see "rmux: the deselected input set the ring's speed"),
and "ring: bands, gain and delays" gives its delays.
