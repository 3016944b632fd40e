# loss of reference: REF stopped low never flagged

With REF stopped low while locked at N = 16, LOS did not rise within 100 reference periods (logic
bench, case `ref_stop_low`, model with development parameters). REF stopped high was flagged 2.0
periods after the last REF edge in the same run.

Once a window ends with MISS, the model's `seldiv` opens the next, aligned window at the very next
falling x3 while REF is low, and every window resets the divider's count. With REF low for good a
new aligned window opens every ring period, so the count never reaches N/2 and DIV stays low. The
loss detector runs on DIV, as the plan requires, because REF is gone, so it never gets a clock
edge and never sees two MISS in a row.

The plan has the ring and divider go on after a MISS, one period longer by at most the time-out.
The aligned restart after a MISS now waits for the Nth count in the model's `seldiv`, as a normal
window does, so DIV keeps running. With that change the same case flags LOS 2.02 periods after the
last REF edge and relocks through HOLD and SEARCH (logic bench, case `ref_stop_low`, model with
development parameters). The transistor `seldiv` must behave the same way, which its own bench has
to show.
