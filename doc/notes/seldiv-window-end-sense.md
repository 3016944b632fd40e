# seldiv: window end sensed through the d2s copies

## Failing case

In the closed loop SEL fell 552 to 555 ps after the reference edge at the mux in every window
(loop bench, tt, schematic), only 28 ps before x3 fell at N = 16, and at ss the window ended 155 ps
after x3 had fallen. The reference then held m high past the ring's own falling edge and stretched
one half-period each reference period.

## Cause

Both ends of the window were timed through `d2s` copies. The close waited for CK3 and REFC, which
lag the mux inputs by 240 to 390 ps at tt, and then went through an o211ai whose two series pMOS
pulled up the NOR that drove SEL. The open ran from CK1 through a clock buffer, the window flop
and the same NOR. The detector inputs REFW and FBW came from the same copies, so the window also
had to stay open until they had passed, which ruled out a shorter close.

## Fix

`seldiv` now senses the ring's own nets. Each of X3P, X3N, REFDP and REFDN (both mux inputs)
drives one `inv_1` and one `nand4_2` input, about 7 fF of gate in all, so x3 and REFD carry the
same added load. The ring swings close to rail to rail (x3 from -0.01 to 1.77 V at tt in band 15),
so plain gates are fast enough senses. The reference is also sensed one stage earlier, at RF2P and
RF2N, with one `inv_1` on each side at the input of `refdrive`. That stage is a copy of the ring's,
so the reference's timing there leads REFD at the mux by one stage delay at every corner and band.

| signal | sensed at | use |
|---|---|---|
| X3P itself | BOTHB gate (XBO) | end when x3 is the later edge |
| S3H, S3L | X3N, X3P | x3 in the window (HL, H3), t_lock, FBW |
| SRH, SRL | RDN, RDP | reference in the window (RL, RN, MISS), REFW |
| SPH, then SPD two gates later | RPN | end when the reference is the later edge |
| S1H | X1N | counter clock |
| X1N, X1P | window flop XS and its dummy XSDM | window open |

The close is a `nand4_2` (BOTHB) of X3P, SPD and the two "has been low" latches, then the `nand4_2`
that also holds the window flop, with a standard-Vt pMOS (MEP) beside it, then an `inv_8` on SEL.
Every way of ending the window is a single pMOS pulling SELN up. The window flop is clocked by X1N
directly, with an equal flop held in reset on X1P, which saves a sense inverter and a clock buffer
on the open path. SPD runs two gates behind SPH so that a window ended by a late reference stays
open long enough for the detector's flops to set (about 150 ps after the later edge at tt).

REFW and FBW are now taken from SRL and S3L through one `nor2` each, so both edges reach the
detector about 80 ps after the mux inputs (tt) and well before SEL falls. The detector still
resets when SEL falls, and its flops need the window to stay open at least about 150 ps after the
later edge at ss. In a deck of the `pfd` alone at ss (1.71 V, 125 C) with these gates, UP minus DN
came to 50 to 53 ps for a 50 ps error and within 0.1 ps for none, once the window closed 150 ps
or more after the later edge.

The `d2s_ref` and `d2s_fb` copies no longer feed `seldiv`. They still load the mux inputs equally.

## Runs

The figures below are from the `seldiv` bench (schematic, ring from `spice/ring.spice` at the
fastest it runs at N = 18, at most 945 MHz).

| figure | tt | ss | ff |
|---|---|---|---|
| ring at N = 18, MHz | 937.2 | 887.8 | 939.9 |
| end_margin_ps (SEL fall to x3 fall at the mux, worst window) | 273.9 | 133.7 | 276.6 |
| end_delay_ps (later edge to SEL fall, longest) | 201.3 | 293.4 | 146.5 |
| open_margin_ps (SEL rise to x3's next rise) | 275.3 | 179.9 | 351.4 |
| timeout_aligned_ns | 17.96 | 28.16 | 12.20 |
| timeout_acq_ns | 5.00 | 6.82 | 3.61 |
| timeout_lock_ns | 0.463 | 0.621 | 0.423 |
| count at the ring's fastest (MHz), N = 18 | 18 (1096.9) | 18 (892.5) | 18 (1407) |
| count on a driven 1.8 GHz x1 and x3, N = 18 | 16 | 16 | 18 |
| seldiv supply power, uW | 331.3 | 304.7 | 379.4 |

At ss the ring reaches only 887.8 MHz at N = 18 (band 15 at the low end of compliance), slower
than 18 x 50 MHz, so x3 is the later edge there and the margin is the x3 path's. At tt the
reference is the later edge (the ring runs fast, as after the fast preset).

The count holds N = 18 at the ring's fastest at every corner. On a driven 1.8 GHz clock it holds
at ff, where the ring's top band runs fastest, and reads 16 at tt and ss, where the counter's
ripple and clear do not finish inside one period. The ring does not reach 1.8 GHz at those
corners. The bench takes about 620 to 670 s of ngspice CPU a corner, of which the count run is
more than half.
