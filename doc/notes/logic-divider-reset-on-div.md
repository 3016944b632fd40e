# logic: the divider reset stood on the clock it stops

## Failing case

Locked at N = 16, a write of NSEL = 5 starts a search, and REF stops high at its first rising edge
after the sequencer enters SEARCH, or one or two periods later, and comes back 14 us after it
stopped (logic bench, cases `ref_stop_search_start`, `_1` and `_2`, model, tt parameters). With
the stop at the first edge and one period later, LOS rose, but the sequencer never reached HOLD,
the logic never ran on DIV with the divider out of reset, and no relock came within 34 us of
REF's return. With the stop two periods later LOS never rose at all while REF was away, and the
logic resumed only when REF came back. The bench's other cases that stop REF do it long before or
long after a search starts.

## Cause

Each search starts with a divider and window reset, which clears a MISS left from the last
windows. The sequencer counted it on the logic clock for two periods and `thorn_logic` passed it
out on the logic clock's falling edge. When REF stopped at the search's first edge, LOS rose on DIV
and moved the logic clock to DIV before the sequencer's own synchronised LOS had risen, so the
sequencer counted the reset on DIV's first edges and drove it low. The divider held in reset stops
DIV, which was by then the logic clock, so the reset was never released and the loss watcher, which
runs on DIV, could never see REF return. With REF stopped two periods in, the reset was already
low and waited for a falling edge of REF that never came, with DIV held, so LOS could not rise.

## Fix

The sequencer now only asks for the reset, by toggling a request as the search starts.
`thorn_logic` takes the request on REF through two flops and gives one low phase of REF of reset,
set on a falling edge and cleared on the next rising edge, so a REF that stops high lets the divider
go on the edge it stops on. LOS masks the reset at once, because the logic runs on DIV then. The
RESET state still holds the divider from the logic clock as before. The flow's constraints list the
request's synchroniser with the other crossings and take the path from the loss flops to
`seldiv_rst_n` out of REF's timing.

The three cases now pass: LOS rises, the sequencer reaches HOLD with the codes frozen and the mid
preset, the logic runs on DIV, and the loop relocks 24.5 to 24.6 us after REF's return. The
bench's other cases give the same checks as before (2 failures, both in `ramp_n18`).

## Second failing case, and the fix that stands

That reset still held the divider when REF stopped low on the very falling edge that started it:
DIV stopped, so LOS never rose and the logic had no clock until REF came back. No REF-timed reset
can end without one more edge of REF, and the loss detector needs DIV, which the reset holds. A
write that clears RUN in HOLD did the same from the other side: RESET held the divider from the
logic clock, which was DIV, and the logic stopped for good.

No reset now acts as a search starts. The stale MISS that the reset cleared is kept out of the
loss detector instead: MISS counts only once the detector has been armed for three DIV periods,
by when ACQUIRE's first window has ended, since INJ_EN rises with the arming and that window opens
within a REF period. In `ref_stop_low` MISS stays high from the loss into ACQUIRE and falls
10 ns before the arming reaches DIV (model, tt), so without the three periods the margin would
be that 10 ns. LOS releases RESET's hold at once, so the divider is held only while the
logic runs on REF. Logic bench, model, tt parameters: the cases with REF stopped low at the first
falling edge after the sequencer enters SEARCH and one and two periods later
(`ref_stop_search_start_low`, `_low_1`, `_low_2`), the three high ones, and `run_off_in_hold`
(RUN cleared and set again in HOLD with REF stopped high) all pass: LOS rises, the codes freeze
in HOLD, the logic runs on DIV with the divider out of reset, and the loop relocks 14.7 to 24.4 us
after REF's return (the search took four or seven counts, as band 5's count at mid came to M + 4
or M + 5). The bench's other cases give the same checks as before (6 failures, in `ramp_n12`,
`ramp_n18` and `untrimmed_lead`).
