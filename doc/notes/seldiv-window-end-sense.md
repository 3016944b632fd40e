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

`seldiv` now senses the ring's own nets. Each of X3P, X3N, REFDP and REFDN (both mux inputs) drives
one `inv_1`, about 2.5 fF of gate, so x3 and REFD carry the same added load. The ring swings close
to rail to rail (x3 from -0.01 to 1.77 V at tt in band 15), so a plain inverter is a fast enough
sense. The reference is also sensed one stage earlier, at REFP and REFN, where one `inv_1` on each
side sits on the input of `refdrive`. That stage is a copy of the ring's, so the reference's timing
there leads REFD at the mux by one stage delay at every corner and band.

| signal | sensed at | use |
|---|---|---|
| S3H, S3L | X3N, X3P | x3 in the window (HL, H3), t_lock, FBW |
| SRH, SRL | RDN, RDP | reference in the window (RL, RN, MISS), REFW |
| SPH | RPN | the reference's end timing |
| S1H | X1N | counter clock |
| X1N, X1P | the window flop XS and its dummy XSDM | window open |

The close is a `nand4` (BOTHB) of S3H, SPH and the two "has been low" latches, then the `nand4_4`
that also holds the window flop, then an `inv_8` on SEL. Every way of ending the window is a
single pMOS pulling SELN up. The window flop is clocked by X1N directly, with an equal flop held in
reset on X1P, which saves the sense inverter and a clock buffer on the open path.

REFW and FBW are now taken from SRL and S3L through one `nor2` each, so both edges reach the
detector about 80 ps after the mux inputs (tt) and well before SEL falls. The detector still
resets when SEL falls, and its flops need the window to stay open at least about 150 ps after the
later edge at ss. In a deck of the `pfd` alone at ss (1.71 V, 125 C) with these gates, UP minus DN
came to 50 to 53 ps for a 50 ps error and within 0.1 ps for none, once the window closed 150 ps
or more after the later edge.

The `d2s_ref` and `d2s_fb` copies no longer feed `seldiv`. They still load the mux inputs equally.

## Runs

The figures are in the table of the `seldiv` bench below (schematic, ring from `spice/ring.spice`
at the fastest it runs at N = 18, up to 945 MHz).
