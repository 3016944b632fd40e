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

The A side keeps its two flops and its latch open while A is low, but the latch is now built
from devices in the schematic: a clocked inverter from QA2 that opens as A falls (its pMOS on A
itself, its nMOS on AB from one inverter), a minimum keeper clocked the other way, and an
`inv_2` to ENA. From A's fall to ENA that is three gate delays, where the kit's `dlrtn_1` took
645 ps at ss on its extracted netlist. The two A flops are `dfxtp_1` in place of `dfrtp_1`,
whose reset was tied off, and set QA2 sooner. The A path to CLK_OUT is unchanged (480 ps at ss
against 476 ps before), so the duty at CLK_OUT moves only with the loads on A.

Clock-mux bench, extracted cells, schematic, signoff sim (`min_pulse_pct`, the least of the
800 MHz, 900 MHz and 900 MHz handover cases):

| corner | before | after |
|---|---|---|
| tt | 47.45 | 46.86 |
| ss | 18.76 | 46.87 |
| ff | 48.32 | 47.86 |
| ss, -40 C | 11.82 | 43.55 |

At ss and -40 C the handover's first ring pulse (43.55%) is now as long as the ring side's own
pulses in the 900 MHz deck (43.69%), whose duty the bench's inverter-driven A source and the
path through the mux set there.

Attempts (same bench and runs):

- Both A flops on A's falling edge (`dfrtn_1`) and no latch, so that ENA moves one clock-to-Q
  after A falls: at ss that delay is longer than A's low phase, and the row fell to 9.31% at ss
  and 3.09% at ss and -40 C. Left out.
- A held back into the A gate through inverters, so that the late ENA still moves in the gate's
  own low phase: two inverters (97 ps at ss) gave 31.44% at ss and 14.71% at ss and -40 C, and
  six (297 ps at ss) met the row at every corner (45.69% at ss and -40 C), but they moved the duty
  at CLK_OUT: with five `inv_1` and an `inv_2`, tt mismatch sample 1 read 52.60% at 900 MHz
  against the `duty` row's 52% (50.10% before), and with six `inv_1` ss mismatch sample 3 fell by
  1.2 points (corrector bench, schematic, signoff sim). Left out.
- The latch from devices with the clocked inverter as small as a kit `inv_1`, an `inv_1` to ENA
  and the `dfrtp_1` flops: 39.42% at ss and -40 C. Twice that inverter and an `inv_2`: 41.80%.
