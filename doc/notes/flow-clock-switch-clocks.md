# flow: generated clocks behind the clock switch gave 482 false hold misses

The logic clock is REF or DIV through `thorn_clock_switch`, one leg at a time. The first
constraints let both clocks run through the switch, so the timer paired REF launches with DIV
captures inside the logic and gave slacks of a few picoseconds on paths that never exist. The
second put a generated clock on each leg (`-combinational`, masters REF and DIV) with the two
physically exclusive. After the clock tree the flow then found 482 hold misses, worst -0.78 ns
at `sync_pfd.q[0]`, and inserted 181 hold buffers, 36% more area, which in turn made detailed
routing longer (flow run, slow and fast corners in one session).

The flow times both corners in one OpenROAD session. A generated clock's source latency is then
taken across the corners, so a fast-corner hold check saw the slow corner's insertion delay on the
capture side. Read on its own at the fast corner, the same path met hold by 1.19 ns.

Each leg is now a clock of its own (`LOGIC_REF`, `LOGIC_DIV`, created on the legs' AND gates,
which the RTL keeps as named nets), and the two stay physically exclusive. The CTS stage then
found 13 hold misses and added 6 buffers. The legs' own insertion is not in these clocks'
latency, so the port budgets of the register bus and the analog codes leave room for it.
