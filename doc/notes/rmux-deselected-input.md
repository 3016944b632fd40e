# rmux: the deselected input set the ring's speed

## Failing case

With SEL low and the reference input toggled at 50 MHz, the ring's period moved between 1241 ps
(input high) and 1286 ps (input low), 3.6% (ring and mux with `d2s` loads, tt, VCTRL 0.928 V,
band 7, a deck written for the design review). In the locked loop this put 145 ps of periodic
error on the output's edges and a reference spur near -16 dBc.

## Cause

The first mux was an AOI22 and an inverter on each side. In the pull-up of an AOI22 the B input's
pMOS sits in parallel with the SEL pMOS that is on while A is selected, so the deselected input
changed the strength of the selected pull-up. Its nMOS also coupled into a floating stack node
that the selected path then had to charge.

## Fix

Each input now drives a tri-state inverter whose enable devices sit next to the output node Q,
with the data devices outside them. A deselected input can only move its own stack nodes, which
the off enable devices keep away from Q. The output inverter stays, so the mux is still
non-inverting in common mode (see "rmux: one gate level latched the ring's common mode"). The
stacks are 6 um nMOS and 12 um pMOS, twice the width a single gate of the same drive would need.

A hand-run deck of the ring with the raised stage's first sizes (tt, band 7, VCTRL 0.9 V, the
reference input held through 1 kohm to either rail) gave these periods:

| mux | input low | input high | change |
|---|---|---|---|
| AOI22 and inverter | 873.63 ps | 865.08 ps | -0.98% |
| tri-state and inverter | 815.27 ps | 815.25 ps | -0.002% |

The ring bench measures the change at every corner from the reference driver stage, held high
against held low and toggling at 50 MHz (figures `period_shift_pct` and `period_shift_toggle_pct`),
and the table in "ring: bands, gain and delays" lists them.
