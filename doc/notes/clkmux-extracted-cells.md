# clock mux: the first ring pulse cut short at 900 MHz on the kit's extracted cells

## Failing case

With the kit's cells as Magic extracts them from their layouts (junction areas and the cells'
own wiring) in place of the kit's plain netlists, the clock-mux bench at ss gives a first ring
pulse of 431.9 ps after each switch to the ring at 900 MHz, 38.9% of the period against 40%
(clkmux bench, ss, schematic, signoff sim). At ss and -40 C (1.71 V) the handover with LOS at
the ring side's synchroniser edge gives 131.3 ps, 11.82%. tt (47.45%) and ff (48.32%) hold.

## Cause

The ring side's enable crosses two rising-edge flops on A and then a latch open while A is low.
At ss the second flop sets QA2 508 ps after A rises, about 50 ps before A falls, and the latch
passes it to ENA 646 ps after A falls, 86 ps after A's next rising edge (the bench's 900 MHz deck
with the inner nodes saved, ss, extracted cells); the kit's plain netlist sets a `dfrtp_1`'s Q
about 280 ps after its clock. The NAND on A then starts that high pulse late. The kit's
plain cells hid this, and the bench passed on them (47.98% at ss).

The bench's figure at ss reads 18.76%, not 38.9%: the late rising edge of that pulse matches
neither clock within its 60 ps slack, so the low gap before it (3751 ps) is judged against the
reference's period. Its `switch_faults` count (3 at tt, 7 at ss and -40 C) comes from output
edges that fall near edges of the unselected clock as well; the reference's rising and falling
paths through the mux differ by 32 ps on the extracted cells at tt (388 and 356 ps).

## Fix

Not mended yet. An enable path on A that does not need a flop's delay and a latch's delay inside
one low phase of A at 900 MHz is the aim; `signoff/pending` carries row `runt_switch`.
