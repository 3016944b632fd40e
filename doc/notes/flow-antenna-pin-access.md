# flow: detailed routing stopped on the diode an antenna repair inserted

With the divider reset moved to REF, `make flow` stopped in detailed routing with DRT-0218 ("Guide
is not connected to design for net sync_watch.meta[0]"). The first detailed route left one
antenna violation on that net, which global routing's own check had not found, even with a 30%
margin on the ratio in a hook after global routing. The flow's repair inserted a diode and routed
again with the same arguments, and `-no_pin_access` made that second pass reuse the pin access
computed before the diode existed, so the diode's pin was not covered by any guide.

Detailed routing now computes its own pin access. The pass after the repair reaches the new pin,
and the routed logic has no DRC or antenna violation, with worst setup slack 0.410 ns and hold
slack 0.090 ns over the two corners in one session (`make flow` and `benches/flow.py --from-run`
on its output). The flow took 554 s of CPU and 9.3 minutes of wall time on this machine, about
four minutes more than a run that reuses global routing's pin access.
