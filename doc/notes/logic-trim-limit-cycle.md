# logic: trim loop cycling through the detector's dead zone

With the committed tt parameters the trim loop never settled. TRIM cycled over five or six codes
and the error at the mux reached 17.3 to 18.8 ps in the last 32 periods after 800 periods of trim,
over the 15 ps that the static error may have after trim (logic bench, cases `lock_n12`,
`lock_n16`, `lock_n18` and `n_change`, model with the committed tt parameters). With the
development parameters, which have no dead zone, it had settled within 1 ps.

The detector has a 13 ps dead zone at tt. Inside it the pump does nothing, and after a trim step
the error only drifts, at a rate set by how far the code is from the balance, under a picosecond a
period one code away (same run). The loop took a step every 16 periods on SIGN's majority, so it
went on stepping in one direction for the 50 to 100 periods that the error took to cross the dead
zone, and ran several codes past the balance each time.

Each decision still takes the majority of SIGN over 16 periods and moves one step, but the wait
between decisions now doubles each time the steps change direction, up to 128 periods, and starts
again at 16 on every entry to LOCKED. The same cases now end within 4.0 to 14.3 ps. The balance
lies between two codes (3 and 4 at N = 16), so the error settles at one edge of the dead zone or
the other, which is as close as a step of 2 to 3 ps of error (the trim LSB over the detector's
slope in the committed parameters) can bring it.
