# logic: a part with an untrimmed offset past LDET never locked

A part whose pump balances past LDET's threshold with TRIM at code 0 stayed in ACQUIRE until
CAL_FAIL. With the model's zero-charge point moved so that the untrimmed error settled at
+75 ps, the loop was not LOCKED 90 us after reset (logic bench, case `untrimmed_lead`, tt
parameters with LDET at 60 ps, logic before this change). LOCKED needs LDET low for 32 periods in a
row, and the trim that would have brought the error down only ran in LOCKED.

The sequencer now also runs the trim in ACQUIRE once LDET has been high and SIGN unchanged for
128 periods in a row. The pull-in is over by then, so the trim only ever sees a static error. The
trim is not restarted as the state moves on to LOCKED. With LDET's measured threshold in the
parameters (71 ps leading, 61 ps lagging), parts that settle 15 ps past it on either side
(+86 ps and -76 ps) lock 19.7 and 18.8 us after reset at TRIM = -26 and +25, and end within 1.1
and 2.4 ps (same bench, cases `untrimmed_lead` and `untrimmed_lag`).

Note that the trim covers about 100 ps of error on each side at 3 ps a step, and the model's own
part already sits at +42 ps with TRIM at 0 (its idle pump current), so the REF-leading side has about
60 ps of range left past the threshold.

Those figures are from the tt parameters of the pump before it was widened. With the widened pump
(LSB about 2 ps, own part at +0.3 ps with TRIM at 0) the same cases lock 19.7 and 19.4 us after
reset and end at 10.7 and 11.2 ps with TRIM at its end codes, -32 and +31 (logic bench, tt
parameters from signoff sim model at tt, schematic). The trim's range, 32 steps of 2.0 to 2.3 ps a side, is then
what limits a part this far off: at -32 the trim took 75 ps off the REF-leading case, so an offset past
about 90 ps would not trim inside 15 ps.
