# logic: lock lost as the cold, low-supply ramp turns

Cases `ramp_n12` and `ramp_n18` lose lock at 1.711 V and -39 C, just as the ramp turns from
slowing the ring to speeding it up (logic bench, tt parameters). With the model's compliance of
0.35 to 1.45 V, VCTRL also trips the compliance assertion at 0.350 V a few microseconds earlier.

Two things add up here. The search at N = 12 takes band 1 with a fast preset, so the ring locks at
0.74 V, and the slow corner of the ramp (the ring at 0.72 of its speed) needs VCTRL at 0.34 V.
That is inside the pump's measured compliance (0.15 to 1.50 V at tt) but under the model's, so the
compliance part of the failure goes away once the model takes the measured span. With the
compliance widened in a scratch copy of the parameters the lock is still lost, because the trim
loop reads the ramp's tracking lag as a static offset. Over the first 100 us it walks TRIM from -16
to -22, and at the turn those six extra codes (about 60 nA sinking) add to the new lag of the
other sign, so the error passes -60 ps within 1.2 us. With TRIM forced to stay at its
code from 40 us on, the same scratch run of `ramp_n12` passes the whole ramp, with the error at
+19 ps before the turn and down to -50.1 ps in the 12 us after it (`ramp_n18` was not rerun so).

This is not mended yet. The trim must keep following a slow drift of the offset with temperature,
so a fix has to tell a tracking lag from an offset, for example by stepping far slower than the
loop can follow a supply or temperature ramp, or by bounding how far the trim may move from the
code it reached at lock.
