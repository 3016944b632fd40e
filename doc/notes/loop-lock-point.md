# Loop: lock point from free runs against the injected ring

The lock run must start with its first error under 10 ps, so that its last ten periods judge the
loop and not the start. We first took the lock point as the VCTRL at which the free-running core
deck (INJ_EN low, pump off, VCTRL held) runs at exactly N f_ref, found by secant steps on short
free runs. With the first mux, whose deselected reference input moved the ring's period by up to
4.5% within a reference period, the lock run started there gave a first error of -140.6 ps and a
largest error of 106.8 ps over its last ten periods (loop bench, tt, schematic, lock run, N = 16,
band 7). With the isolated mux the same method left +24.5 ps (loop bench, tt, schematic, band 3,
VCTRL 0.9179 V).

The ring under injection does not run exactly as it runs free at the same VCTRL, because its
Nth edge leaves through the mux's reference input and the deselected input still reaches the
selected path a little. So the free-running lock point is only the first guess, and VCTRL is
refined on the error of the first window after the aligned one, with the pump off. At tt two
steps with VCTRL held brought that error to -2.0 ps at 0.9165 V, yet the lock run started there
gave -84.8 ps. VCTRL is not held in the lock run, and it fell 5 mV within the first nanosecond
as the kicked ring started, and moved again while the aligned window held the ring (loop bench,
tt, schematic, lock run). The refining runs now start exactly as the lock run does, from an
initial VCTRL and not a held one, with only the pump switched off. The stand-ins of the settling
run are still fitted to the free-running curve, as the plan asks.

The free runs themselves scatter by about 0.02% from one VCTRL to the next, well inside a
reference period's average, so the secant stops at 0.02% and the ring's gain is taken from
points at least 5 mV apart.

The refinement used to take up to four secant steps one after another, which put up to 24 minutes
on the loop bench's longest chain at ff. Three starts now run side by side, 6 mV apart about the
free-running lock point, and the lock run starts from the line through their first errors. At ff
the loop bench then took 24 minutes in all, run alone (loop bench, ff, schematic, `signoff sim`).
