# cp: pump charge not linear in the error

With the detector and pump driven through the mux-input paths (detector-and-pump bench, tt,
schematic, no mismatch, VCTRL held at the lock voltage), the charge a period was not a line in
the error. It stayed near 0 fC for the FB side leading by 5 to 30 ps, fell by about 15 fC between
-5 and +7 ps, and stayed near -15.6 fC for REF leads of 7 to 31 ps. The pump's current during the
both-on time moved from -10 to -26 uA with the error.

The cause was the legs' bias lines. IB and VBN had no capacitance of their own besides the gates,
and every switching edge of the legs' drains kicked them through the gate-drain overlap. IB
moved by 21 mV during a detector pulse (hand run of the bench's path deck, tt), so the legs' currents changed while both halves were on,
by an amount that depended on which half switched first.

A 2 pF MIM now holds IB to VDD and another holds VBN to VSS, both in the pump. On a hand run of the same deck
the charge follows the error at 0.16 to 0.18 fC/ps outside +-6 ps, which is Icp, and a flat step
of about 12 ps remains around zero error, where both halves switch within a few ps of each other
and their switching charges share the dummy node. The loop may rest anywhere on that step, so the
bench takes the worse end of it.
