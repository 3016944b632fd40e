# seldiv: mux replicas as the detector's senses (tried, not kept)

## Failing case

The detector takes REFW and FBW from one `inv_1` on the P side of each mux input. x3 and REFD do
not share a swing or a common mode in the running ring, so a single-ended sense puts the
detector's zero 56 to 106 ps away from the zero of the differential mux inputs (loop bench, lock
run, TRIM 0, tt to ff, schematic). A trim that nulls SIGN then moves the loop by that much.

## What we tried

Each mux input got a quarter-scale copy of `rmux`'s input stage inside `seldiv`: both sides, the
selected stacks with their enables tied on, the deselected stacks' enable devices held off on Q,
the keeper (its nMOS at minimum width with L = 0.25 for the quarter width) and the output inverters
with a quarter of OUTP's load. XFW and XRW took the Q node that follows the P input (FQN for x3,
RQN for REFD) in place of S3L and SRL. This adds about 7 fF of gate to each of X3P, X3N, RDP and
RDN. The window's own senses were left as they were.

## Runs

These are hand runs of the loop bench's lock deck (N = 16, 20 periods, TRIM 0, pump on,
schematic, new `seldiv`). The bench's own tt run fixed the deck, and the ss and ff headers were
written for the hand runs from the corner table. The start VCTRL comes from free runs of the core
deck with the new cell. The errors are means over the last ten windows. "mux inputs" is the
differential error at x3 and REFD, "output" is the error at the mux output (MP, MN), and
"detector" is t(FBW rise) - t(REFW rise).

| corner | band | start VCTRL (V) | mux inputs (ps) | output (ps) | detector - output (ps) | SEL fall after the later of REFW, FBW (ps, least) |
|---|---|---|---|---|---|---|
| ss | 6 | 0.872 | 16.9 | 62.2 | 42.4 | 58.3 |
| ff | 2 | 0.910 | -19.4 | 81.7 | 39.1 (9 windows) | not timed |

At tt the first hand run started from the old lock VCTRL (0.9189 V). The ring ran 1.4% slow there
and the loop lost lock in the first window, so it gives no tt figure. A second tt run from 0.9048 V,
with the replicas' output inverters and their loads left out, gave 1.4 ps at the mux inputs, 55.0 ps
at the output and a detector offset of 27.8 ps, with SEL falling 62.0 ps after the later
detector input. The free run of the core deck at
0.9189 V in band 4 (tt) gave 797.0 MHz with the old cell and 786.1 MHz with the replicas.

## Why it failed

The replica's Q node still belongs to one half of the stage. The keeper at a quarter of the
stacks ties the halves only loosely, so the tap switches close to where the P input alone crosses
the stage's threshold, and the detector stays 28 to 42 ps off the output (tt to ss).

The replica is also slow. REFW rose about 250 ps after REFD at tt, against about 80 ps through the
`inv_1` and `nor2`. At ss SEL fell only 58 ps after the later detector input, which is too short
for the detector's flops, so the pump barely acted. VCTRL moved 1 mV in 20 periods and the error
at the output grew from 55 to 79 ps.

The cell was returned to the single-ended senses. A replica read out differentially (both Q
nodes into one comparator) is the next candidate. In a second ss run with the replicas' Q nodes
saved, the crossing of FQP - FQN against that of RQP - RQN sat 9.2 ps from the output (mean of the
last ten windows), against 39.9 ps for the one-half tap in the same run. The Q crossing came
167 ps after REFD's there, so the comparator's own delay is what the window must still find. Its delay must fit the window, which leaves
about 100 ps at ss once the 150 ps that the detector's flops need is counted.

## The error at the output

The loop bench now judges the lock run by the error that the mux output carries. We fit a line
through the output's rising edges since the previous window's replaced edge and extrapolate it one
period to where the ring's own edge would have been. The error is that point minus the replaced
edge, so it is positive when the reference leads, as at the mux inputs. The fit takes the last
eight own edges, because the period runs 10 to 14 ps long for about six periods after each
replacement (tt). At ff both output halves
sit low for about 150 ps on every edge and the differential output dithers at zero. Each rise is
therefore timed midway between its -VDD/4 and +VDD/4 crossings.

On the kept single-ended cell the loop bench at tt now prints lock_error_ps = 37.69 from the
output, static_output_ps = 29.0 and detector_offset_ps = 42.2, beside static_mux_ps = -21.1 at
the mux inputs (lock run, schematic).

In the replica runs above the output carries 54 ps (tt), 45 ps (ss) and 101 ps (ff) more than the mux inputs show in
the same windows, so even an exact differential sense of the mux inputs would not give the
output's zero.

The note on the mux copies read across their halves has the cell that followed, with the comparator
on the copies' Q nodes.
