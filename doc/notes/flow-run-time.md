# flow: the first runs took 24 and 16 minutes of CPU

The flow may add at most 15 minutes of CPU to a sign-off. The first full run, on eight threads
with the generated clocks behind the switch, took 31 minutes of CPU (9.5 minutes wall), and a run
on two threads with their 181 hold buffers took 24.6 minutes. Pin access was the largest part:
OpenROAD computes it once for global routing and again for detailed routing, about 250 s of CPU
each time for this design's 180 distinct cell placements, and once more after an antenna repair.
More threads only added CPU. Detailed routing itself took about 300 s over five iterations.

With the clocks of their own on the switch's legs (far fewer hold buffers), one thread, and
detailed routing told to reuse global routing's pin access (`-no_pin_access` in
`DETAILED_ROUTE_ARGS`), `make flow` takes 10.6 minutes of CPU and of wall time (635 s; the flow
bench under `signoff sim` gave 643 s). The same rows are met. Note that an antenna repair after
detailed routing would route the new diodes without fresh pin access; no run so far has needed
one, and the flow stops on an unrouted net, so such a run would fail the bench.

The crossing bound was at first 1.5 ns, which `clock_switch.los_meta` missed by 0.13 ns at the
slow corner with nothing but a flop's clock-to-output, an OR and the negative-edge flop's setup
in its path. It is 3 ns now, half of DIV's period at the search's fastest ring.
