# The solver's step in the lock runs

## Failing case

At ff the lock run at the trimmed code gave `window_rms_ps` 10.85 ps, against 5 ps. The figures
came from the loop bench in the clean-clone sign-off run of 3f49891 (schematic, HOLD low, code -3,
with 3.69 ps at tt and 1.67 ps at ss). The output's error changed sign from one window to the next.
It moved by up to 35 ps at the same code, while VCTRL's mean over each reference period moved by
under 0.5 mV.

## Cause

The spread is the solver's own. It is not the circuit's. Reading that run's ff deck node by node:

- The replaced edge follows REF_IN to within 1.3 ps rms from window to window.
- The ring's own edges before it wander. The line through the last eight edges, taken against
  REF_IN, varies by 10.0 ps rms.
- The fitted ring period varies by 0.8 ps rms between windows. At the ring's gain, VCTRL's
  0.3 mV moves would give about 0.3 ps.
- The ring's edges scatter by about 0.8 ps rms about a smooth curve within each reference period.
  The scatter is uncorrelated from edge to edge.

The bench ran the trapezoid with a largest step of 25 ps. ff at -40 C has the fastest edges of
the three corners: x1's differential crosses its middle 60% in about 50 ps, against 57 ps at tt
and 75 ps at ss. So each edge was drawn with two or three points. The step chosen around each edge
varied from edge to edge, and so did the time the solver put the edge at.

Hand runs of the same deck (ff, code -3, HOLD low, the first 150 ns; the edges' rms scatter about
a quadratic within each reference period) showed this:

| run | scatter | wall time |
|---|---|---|
| 25 ps (as built) | 0.82 ps | 511 s |
| HOLD high | 0.84 ps | 510 s |
| gear | 0.53 ps | 703 s |
| 15 ps | 0.25 ps | 544 s |
| 12.5 ps | 0.21 ps | 611 s |
| 10 ps | 0.16 ps | 705 s |
| trtol = 1 | 0.18 ps | 964 s |
| reltol = 1e-4 | 0.15 ps | 1147 s |

The corrector running on the shared bias line with HOLD low had been listed as a suspect. Holding
HOLD high leaves the scatter as it was, which rules that suspect out.

## Fix

The loop bench's decks take a largest step of 15 ps. In the 150 ns hand runs that cost 6% more
time, but in the whole sign-off the loop bench's CPU rose by 17 to 41% (6137, 5499 and 8152 s at
tt, ss and ff in the run of 3f49891, 8241, 7761 and 9523 s in the run of 27f0055), which KLU then
took back (below). The whole ff lock deck
at code -3 was run again by hand:

| largest step | `window_rms_ps` | output error's mean (last ten windows) |
|---|---|---|
| 10 ps | 1.2 ps | 6.6 ps |
| 15 ps | 1.6 ps | 8.1 ps |

In the sign-off runs, `window_rms_ps` is taken at the trimmed code (loop bench, schematic,
clean-clone runs):

| solver | tt | ss | ff |
|---|---|---|---|
| 25 ps, run of 3f49891 | 3.69 ps | 1.67 ps | 10.85 ps |
| 15 ps, run of 27f0055 | 2.44 ps | 0.75 ps | 2.13 ps |
| 15 ps with KLU, run of 88f6c98 | 2.44 ps | 0.75 ps | 1.53 ps |

The 15 ps run without KLU took 109.1 minutes of wall time and 782.0 minutes of CPU. That was too
close to CI's 120 minutes, so KLU followed. At 25 ps KLU had moved the lock run at tt by the
solver's scatter (note on the sign-off's run time). At 15 ps it gives the same figures at tt and
ss, and the ff lock run moves by 1.5 ps. The loop bench's CPU went from 8241, 7761 and 9523 s at
tt, ss and ff to 5500, 5164 and 6260 s.

A noiseless lock run is judged only after its solver scatter has been measured. The measure is
the edges' rms scatter about a smooth curve within each reference period, and it must be well
under the window-to-window spread being read.
