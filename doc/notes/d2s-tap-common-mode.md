# Output tap: delay that followed x1's common mode

CLK_OUT was taken from x1 through a copy of `d2s`, the converter that also serves the detector.
`d2s` has an nMOS and a pMOS input pair in parallel, so that one of them conducts anywhere in 0.5
to 1.3 V of common mode. x1 crosses at 0.56 to 0.78 V, where the nMOS pair is only just on, and
after the replaced edge its common mode at the crossing rises from about 0.60 to 0.78 V. The nMOS
pair then takes a larger share of the current and the cell switches earlier. At tt x1's rising
crossing after the replaced edge was 13.7 ps early against its own line, while CKO came 60.9 ps
early and the next edge 29.6 ps late. CLK_OUT's rising edges spread over 58, 40 and 34 ps within
each reference period at tt, ss and ff, against 23, 14 and 23 ps at the mux output.

The same cell driven by an ideal differential sine (800 MHz, 0.3 V a side) shows the cause
directly. Moving the common mode from 0.6 to 0.8 V moves its rising output edge by -71, -73 and
-65 ps at tt, ss and ff (sign-off corner headers, schematic).

`d2s_tap` keeps only the pMOS pair. Its gate area is that of `d2s` (0.84 um2), so x1 is loaded as
before, and its tail runs at 120 uA, because a faster pair moves its delay less with common mode.
Over the same step the rising edge moves by -3.2, +0.9 and -7.5 ps and the falling edge by +9.8,
+15.1 and +4.2 ps. `benches/conv_d2s_tap.sp` prints both cells side by side at tt from 0.5 to
0.9 V. The two copies on the mux inputs stay `d2s`, so they still load the two inputs equally.

A first version hung the 120 uA tail's gate straight on the shared bias line. The tail's drain
TP follows the lower input at every edge, and its gate-drain capacitance (12 units of W = 4,
L = 1) kicked the line. In the duty bench at tt the corrector then ran a limit cycle at 900 MHz
(mismatch sample 6: VC swinging between 550 and 560 mV with a period of about 200 clock periods,
so the run gave no duty figure). The tail now has its own gate node behind 50 kohm and a 0.57 pF
gate capacitor, and the same deck settles at 543 mV within 170 periods.
