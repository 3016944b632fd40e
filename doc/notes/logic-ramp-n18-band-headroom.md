# logic: no band holds the supply and temperature ramp at N = 18

Case `ramp_n18` locks at tt, then ramps to 1.71 V and -40 C, on to 1.89 V and 125 C, and back.
VCTRL leaves the pump's compliance (0.15 to 1.60 V at tt) near the hot end. Before the trim fix
lock was also lost there, at 1.889 V and 123.5 C. With the trim bounded the lock holds, but VCTRL
reaches 1.699 V and the compliance assertion still fails the case (logic bench, model, tt
parameters).

## Cause

The model scales the whole tuning curve by the ring's supply and temperature factors. Their
product is 0.7224 at 1.71 V and -40 C and 1.3532 at 1.89 V and 125 C, so one band must tune over
1.873:1 to hold the ramp from a lock at tt. That is far more than the 8% either side of the lock
point that the range plan allows for drift. In the tt tables, with the compliance at 0.15 and
1.60 V, the bands span:

| band | f at 0.15 V | f at 1.60 V | span | lock at N = 18 | VCTRL the ramp needs |
|---|---|---|---|---|---|
| 3 | 1170 MHz | 549 MHz | 2.130 | 0.671 V | 0.002 to 0.997 V |
| 4 | 1236 MHz | 618 MHz | 2.000 | 0.790 V | 0.129 to 1.188 V |
| 5 | 1284 MHz | 678 MHz | 1.894 | 0.884 V | 0.238 to 1.700 V |
| 6 | 1322 MHz | 732 MHz | 1.807 | 0.977 V | 0.342 to 2.095 V |

Bands 0 to 5 are wide enough, but each only for a lock that lies in the right place within it.
Band 4 holds the ramp for locks from 836 to 893 MHz and band 5 only from 917 to 927 MHz, so
900 MHz falls between them. Band 4 misses at the cold end by 0.8% and band 5 at the hot end by
1.8%. The search counts each band at the mid preset (0.896 V) and takes band 5.

The same cause reaches N = 16, which the bench does not ramp. The search takes band 4 there, and a
scratch copy of the bench that ramps N = 16 lost lock at 1.889 V and 124.1 C with VCTRL at the
rail. Band 3 holds the same ramp at N = 16 with VCTRL from 0.275 to 1.190 V and an error of
35.7 ps at most.

## Runs with the band set by hand

We ran the ramp in a scratch copy of the bench with the band set through the manual mode, which
also holds TRIM at 0 (logic bench, model, tt parameters).

| N | band | VCTRL during the ramp | worst error | result |
|---|---|---|---|---|
| 18 | 4 | 0.132 to 1.181 V | 33.6 ps | lock held, VCTRL 18 mV under 0.15 V at 1.71 V and -40 C |
| 18 | 5 | 0.241 to 1.695 V | 50.7 ps | lock held, VCTRL 95 mV over 1.60 V near 1.89 V and 125 C |
| 16 | 3 | 0.275 to 1.190 V | 35.7 ps | pass |
| 16 | 4 | up to the rail | 79.9 ps | lock lost at 1.889 V and 124.1 C |

## Fix, and why it has not landed

A band's frequency headroom is balanced where its count is taken at about 0.83 V, not at mid.
The curves are steep at low VCTRL and flat at high VCTRL, so equal headroom in frequency lies
below the middle of the compliance. The balanced point is 0.79 V in band 2, 0.84 V in band 4 and
0.86 V in band 5, close to preset code 2 (0.828 V). With the band counted at code 2, the band
nearest M holds the whole ramp at every N from 12 to 17 in the tt tables (band 1, 2, 2, 3, 3, 4).
At N = 18 it takes band 4, which keeps lock through the ramp but still dips 18 mV under the
compliance at the cold end.

That change is not in the RTL yet. The loop bench picks its band as the search does today (the
band nearest 800 MHz at mid-compliance) and the model bench writes its lock points the same way,
so both benches would have to follow the logic's rule, and the loop's runs at N = 16 would move
from band 4 to band 3. No count-based rule mends N = 18 alone, because no band holds that ramp.
A band step while LOCKED cannot help either. Adjacent bands lie 5 to 9% apart. A step to a
slower band leaves REF up to 1.8 ns ahead of the ring's own edge at N = 18, which gives a runt,
and a step to a faster band moves the ring's edge far beyond the LOCKED window (about T/4), so
either step means a new search and a new lock.

## What the model may get wrong

Both ends of the N = 18 ramp sit where the model is least sure of itself:

- The ring's tables run from 0.35 to 1.45 V, so 0.13 V in band 4 and 1.70 V in band 5 are linear
  extrapolations of the end segments.
- The supply and temperature factors come from one run each at 0.9 V in band 4, and the model
  applies them to every band and every VCTRL.
- The compliance stays at tt's 0.15 to 1.60 V throughout the ramp. The pump's upper edge follows
  the supply (1.50 V at ss and 1.71 V, 1.60 V at tt, 1.70 V at ff and 1.89 V, model bench), so at
  1.89 V it lies near 1.69 V. Band 5 would still need 1.70 V there.
- The lower edge is a 50 mV grid point. Interpolated, the worst band's UP and DN reach 10% apart
  at 0.126 V, and in band 4 they differ by about 6% at 0.13 V.

The ring bench at 1.71 V and -40 C, and at 1.89 V and 125 C, with points below 0.35 V and above
1.45 V, would settle whether band 4 holds the ramp at N = 18. These runs have not been made.
