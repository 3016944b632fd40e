# logic: trim loop cycling through the detector's dead zone

With the parameters of the tt block characterisation, the trim loop never settled. TRIM cycled
between 1 and 6 every 3.2 us and the error at the mux swung between -16.3 and +16.6 ps, over the
15 ps that the static error may have after trim (logic bench, case `lock_n16`, model with the tt
block characterisation). With the development parameters, which have no dead zone, it had settled
within 1 ps.

The detector has an 11 ps dead zone at tt. Inside it the pump does nothing, and after a trim step
the error only drifts, at a rate set by how far the code is from the balance, about 0.5 ps a
period one code away. The loop took a step every 16 periods on SIGN's majority, so it went on
stepping in one direction for the 50 to 100 periods that the error took to cross the dead zone,
and ran four or five codes past the balance each time.

Each decision still takes the majority of SIGN over 16 periods and moves one step, but the wait
between decisions now doubles each time the steps change direction, up to 128 periods, and starts
again at 16 on every entry to LOCKED. The same case now ends within 9.2 ps, and the largest over
the lock cases is 11.1 ps, which is the dead zone and a fraction of a code.
