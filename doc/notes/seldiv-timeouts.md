# seldiv: aligned window timed out before the reference came

## Failing case

At ff the aligned window timed out 9.14 ns after it opened, 0.5 ns before REF's edge reached the
mux (window 35.68 to 44.82 ns, REFD rising at 45.33 ns; loop bench, ff, schematic). The next window
then caught the reference 8.3 ns late and CLK_OUT gave a 36.65% pulse.

## Cause

The aligned window waits for the reference for up to half a reference period plus the reference
path's delay, whatever the corner. Its time-out is the ramp on RX (a 10 x 10 um MIM charged by
pMOS current sources up to an inverter's threshold), which is shortest at ff.

## Fix

While the ring is held in a window nothing in `seldiv` toggles, so there is no ring period to
count and a lost reference gives no edge of its own. The ramp stays, with its sources set so that
its shortest value, at ff, clears T_ref/2 + 2 ns (12 ns). MRA, alone in the aligned window, went
from L = 0.75 to 1.1 um. MRB, added in ACQ, went from L = 0.5 to 0.3 um, which brings t_acq back
to about T_ref/4. The long-L inverter behind t_lock went from L = 0.6 to 0.3 um, since the end by
both edges no longer waits for the d2s copies.

| time-out | measured from | target | bound used here |
|---|---|---|---|
| aligned | SEL rising | T_ref/2 + 2 ns | at least 12 ns at every corner |
| t_acq (ACQ = 1) | x3 rising at the mux | T_ref/4, 5 ns | 2 to 10 ns: above the start error, below T_ref/2 |
| t_lock (ACQ = 0) | x3 rising at the mux | T/4 + 100 ps | later than the end by both edges, under T/2 |

The aligned time-out is longest at ss. That costs nothing while the reference is present, and a
lost reference stretches one ring period by at most that time-out before MISS is raised.

## Runs

`seldiv` bench (schematic, ring from `spice/ring.spice`), figures in the table of the window-end
note.

The aligned time-out came to 17.96 ns at tt, 28.16 ns at ss and 12.20 ns at ff, t_acq to 5.00,
6.82 and 3.61 ns, and t_lock to 0.463, 0.621 and 0.423 ns (`seldiv` bench, schematic). The ff
figure clears 12 ns by only 0.2 ns, so a longer MRA is the next step if the ramp moves.
