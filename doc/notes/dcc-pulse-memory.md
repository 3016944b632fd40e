# dcc: falling edge late after a long input pulse

During acquisition the ring is held once per reference period, so the `dcc` input sees one long
high pulse every 16 periods. In the closed-loop testbench at tt (schematic, HOLD high, VC started
at 0.71 V) IN fell at 65.920 ns after a 2.2 ns high pulse and rose again at 66.570 ns. OUT fell
549 ps after IN and rose 322 ps after it, against 419 ps and 351 ps in normal periods. The falling
edge was 130 ps late, so the low pulse at OUT was only 423 ps, 34.6% of the 1.25 ns period, below
the 40% limit for any output pulse.

The cause was the skew stage. Both edges of its node X were slow (a weak pull-up and a VC-starved
pull-down into a small MIM), and in a normal period X never reached either rail. During a long
pulse X settled fully to VSS, so the next slow rise started further from the threshold and took
longer. The stage carried the length of one pulse into the next edge.

In the new stage every slow node is a ramp that starts from VSS on every cycle. X is pulled to VSS
by a 1 um nMOS while IN is high and is charged by a current (a 10 uA floor from IB plus a pMOS with
its gate at VC) while IN is low, so VC sets the delay of the falling edge of OUT. A second ramp Y,
charged by a fixed 20 uA and reset when X crosses the threshold of two squaring inverters (XB, XD),
delays the rising edge by a fixed amount and centres the range of VC. A first version reset Y with
the X ramp itself. After a long high pulse Y then started its reset from VDD instead of about
1.5 V, and the slowly rising gate discharged it late. On `outpath_acq` at tt (schematic, VC held at
0.57 V) the shortest low pulse at OUT was 43.4% with that version and is 45.4% with the squaring
inverters.

| Case (`outpath_acq`, schematic, VC held at 0.57 V) | Corner | Shortest pulse at OUT | At CLK_OUT |
|---|---|---|---|
| high pulse stretched to 2.2 ns | tt | 45.4% | 46.2% |
| low pulse stretched to 2.2 ns | tt | 48.7% | 47.9% |
| high pulse stretched to 10 ns | tt | 46.0% | 46.6% |
| high pulse stretched to 2.2 ns | ss | 44.5% | 45.2% |
| high pulse stretched to 10 ns | ss | 45.0% | 45.7% |
| worst of the three cases | ff | 47.2% | 46.7% |

About 4% of the period (50 ps) of memory remains after a long high pulse, and its source has not
been found yet. The IB line inside the cell is one candidate, because the gates of MA3 and MB2 hang
on it and X and Y couple into it.
