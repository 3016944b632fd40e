# loss of reference: two quiet DIV periods flag too late

A loss detector that waits for two whole DIV periods with no REF rising edge, as the plan's fix
for a reference stuck high puts it, flagged LOS 3.00 REF periods after the last REF edge with REF
stopped high and 3.09 periods with it stopped low (logic bench, cases `ref_stop_high` and
`ref_stop_low`, N = 16, model with the committed tt parameters). The specification allows 3.

Two whole periods of silence can only be known two periods after the last REF edge that was seen,
and a synchroniser adds at least half a period to that. With REF stopped low the second MISS in a
row comes no sooner, and the aligned restart after the first MISS holds DIV for its 12 ns
time-out, which delays every later DIV edge.

The detector now samples the Gray count of REF edges on both edges of DIV and flags LOS when four
samples in a row agree, which is one and a half DIV periods with no REF edge. In lock each DIV
period holds exactly one REF edge, half a period from the sample that sees it, so this still needs
an edge to be missing by at least half a period. That alone brought REF stopped high to 2.50
periods but left REF stopped low at 3.09. After a MISS three samples alike are now enough, since a
REF edge that is only late is seen by the next sample. The same cases now flag LOS 2.00 and 2.03
periods after the last REF edge, and the TRIM cases 2.30 and 2.48 periods (case `trim_ends_hold`).
No case flags LOS while REF runs.
