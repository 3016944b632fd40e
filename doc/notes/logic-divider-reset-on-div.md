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

A REF that stops low on the very falling edge that starts the reset still holds the divider until
REF returns. The logic then waits in SEARCH with the preset holding VCTRL, which is where the codes
stand anyway, and carries on when REF comes back; LOS is not flagged meanwhile. No REF-timed reset
can end without one more edge of REF, and DIV is held while it acts, so this one phase remains.
