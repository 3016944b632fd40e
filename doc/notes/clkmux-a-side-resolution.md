# clkmux: the first ring pulse after a handover cut short at 900 MHz

## Failing case

At 900 MHz (N = 18) the first pulse of the MDLL clock after a handover from the reference could
come out short. The clock mux bench now runs the MDLL clock at 900 MHz from two kit inverters
beside its 800 MHz case, and searches, in 24 halvings of one A period, for the LOS time at which
the handover in bypass moves by one A period. With the mux as it was (schematic, signoff sim):

| corner | 800 MHz | 900 MHz, every event | 900 MHz, at the synchroniser's edge |
|---|---|---|---|
| tt | 49.03% | 48.38% | 48.50% |
| ss | 47.74% | 48.42% | 37.83% |
| ff | 49.44% | 48.96% | 49.31% |
| ss, -40 C (1.71 V) | 47.75% | 45.88% | 7.87% |

Row `runt_switch` asks 40% at least.

## Cause

Each side of the mux has a rising-edge flop and a latch open while its own clock is low, and the
latch's output gates the clock into the output NAND. The A side's request comes from the
reference side, and in the product the MDLL clock is locked to the reference, so the request can
meet an A edge at every handover rather than by chance. The flop then resolves late: at ss a hand
run of the same handover near that edge put the A flop's output 809 ps after its clock in place of
272 ps, the latch passed it
only after A's next rising edge, and the NAND started that high pulse late (420 ps of 1111 ps).
At -40 C the late enable fell inside the pulse and left 87 ps of it. At 800 MHz, and away from the
flop's edge, the enable has about 150 ps to spare.

## Fix

A second rising-edge flop on the A side, between the first flop and the latch, gives the first
flop a whole A period to resolve, so the latch always takes a settled value as A falls. The
handover to the MDLL clock takes one more A period, and the B side, at 50 MHz with half a period
of 10 ns, is as it was. The row of cells grows from 25 to 34 um, so A's wire estimate goes from 3
to 4 fF.

| corner | 800 MHz | 900 MHz, every event | 900 MHz, at the synchroniser's edge |
|---|---|---|---|
| tt | 48.87% | 47.96% | 47.95% |
| ss | 47.66% | 47.98% | 47.91% |
| ff | 49.45% | 48.63% | 48.72% |
| ss, -40 C (1.71 V) | 47.77% | 44.58% | 44.97% |

The planted fault `clkmux_latch_phase`, a latch open while A is high, is the same patch on the new
row of cells.
