# loss of reference: two quiet DIV periods flag too late

A variant of the loss detector that waits for two whole DIV periods with no REF rising edge, as
the plan's fix for a reference stuck high puts it, was run around the model. LOS rose 3.09 and
3.10 REF periods after the last REF edge with REF stopped low, and 2.50 to 3.00 periods with it
stopped high (logic bench, cases `ref_stop_low`, `ref_stop_high` and `trim_ends_hold`, model with
development parameters). The specification allows 3.

Two whole periods of silence can only be known two periods after the last REF edge that was seen,
and a synchroniser adds at least half a period to that. The second MISS in a row comes no sooner,
since the aligned restart after the first MISS waits for its count.

We now sample the Gray count of REF edges on both edges of DIV and flag LOS when four samples in a
row agree, which is one and a half DIV periods with no REF edge. In lock each DIV period holds
exactly one REF edge, half a period from the sample that sees it, so this still needs an edge to
be missing by at least half a period. The same cases now flag LOS 2.00 to 2.50 periods after the
last REF edge, and no case flags it while REF runs.

With the tt block characterisation a second case was late: with REF stopped low at N = 16, LOS
rose 3.09 periods after the last REF edge, because the aligned restart after the first MISS held
DIV for its 12 ns time-out and delayed the fourth sample. After a MISS three samples alike are
now enough, since a REF edge that is only late is seen by the next sample. The same case flags
LOS after 2.02 periods (logic bench, case `ref_stop_low`, model with the tt block
characterisation).
