# ring: bands, gain and delays

The ring is three `vco_stage` cells and `rmux`, four delays in the loop. Every stage is starved
from VDD through a fixed pMOS (gate at VSS) and a VCTRL pMOS (lvt), and each band bit switches in
2^k legs of the same two devices. The VCTRL device of a leg is the wider one (3.3 against 1.93 um,
both L=1), so every band keeps more than 8% of tuning on each side of VCTRL = 0.9 V at every
corner, and adjacent bands overlap by 31% or more. The price is a high gain (0.44 to 0.88 /V at tt), which the
pump sizing has to take from the table below.

## Range by corner

Ring bench, schematic with estimated wire loads, d2s taps on x1 and x3, VCTRL 0.35 to 1.45 V.

| corner | band 0 at 1.45 V (MHz) | band 15 at 0.35 V (MHz) | span | least overlap | ring and mux near 800 MHz |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 332.7 | 1122.0 | 3.37 | 33.5% | 2.82 mW (band 13, 1.45 V) |
| ss, 1.71 V, 125 C | 291.9 | 913.1 | 3.13 | 31.1% | 2.66 mW (band 6, 0.35 V) |
| ff, 1.89 V, -40 C | 408.7 | 1438.4 | 3.52 | 34.5% | 2.80 mW (band 3, 0.9 V) |

Every curve falls as VCTRL rises, and every band is faster than the one below it at every VCTRL
point, at all three corners.

## Gain at tt

Ring bench, tt, schematic. κ is the slope between 0.75 and 1.05 V over the frequency at 0.9 V.

| band | f at 0.9 V (MHz) | κ (/V) | band | f at 0.9 V (MHz) | κ (/V) |
|---|---|---|---|---|---|
| 0 | 413.8 | 0.880 | 8 | 826.2 | 0.624 |
| 1 | 491.7 | 0.858 | 9 | 854.7 | 0.592 |
| 2 | 557.0 | 0.843 | 10 | 880.3 | 0.561 |
| 3 | 617.3 | 0.810 | 11 | 903.0 | 0.532 |
| 4 | 670.5 | 0.768 | 12 | 923.4 | 0.506 |
| 5 | 716.9 | 0.728 | 13 | 941.8 | 0.483 |
| 6 | 757.8 | 0.693 | 14 | 958.3 | 0.461 |
| 7 | 794.0 | 0.659 | 15 | 973.3 | 0.442 |

## Mux and reference driver

The mux bench drives SEL and complementary CMOS reference edges (80 ps, 500 ohm) into the ring at
tt, band 7, VCTRL 0.9 V (795 MHz). The reference goes through one extra `vco_stage` with both of its
pairs on the CMOS edges, as in the loop.

| figure | value |
|---|---|
| mux delay, x3 to m | 221 ps |
| stage delay (stages 2 and 3, both edges) | 155 ps |
| reference driver delay, CMOS edge to REFD | 85 ps |
| mux delay, REFD to m | 148 ps |
| m while held (SEL high, REF low), highest | -1.655 V |
| REF edge to m rising | 234 ps |
| shortest pulse on m, from two periods before SEL to six after REF | 44.4% of the period |
| shortest pulse on x1, same window | 42.9% of the period |

The shortest x1 pulse is the ring's own duty cycle (43/57 before SEL rises), not a runt. The
held period is 112% of a period on m, and the first pulses after the return to x3 are 45 to 51%.
The driver's levels are 0.02 and 1.70 V and its slope at the crossing is 18 V/ns, against 0.0 to
1.55 V and 20 V/ns on x1.
