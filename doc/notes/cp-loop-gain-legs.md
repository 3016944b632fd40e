# cp: pump legs follow the ring's gain

The first loop on transistors settled with α = 0.13 at tt and 0.09 at ss (loop bench, schematic),
and at ss that was too slow to settle in 35 periods. The pump then had Ibase = 10 units and band
legs of 0.5, 1, 2 and 4 units, so Icp rose by 1.75 from band 0 to band 15 while κ fell by 2.0.

Icp now follows 1/κ. A unit is one pMOS of W = 4, L = 1 (and one nMOS of W = 2, L = 1) fed from
IB, about 9.6 µA at tt. Ibase is 12 units and the band legs are 0.75, 1.5, 3 and 6 units, so
Icp = (12 + 0.75 b) units for band b. Against the ring's κ at tt (0.88 /V in band 0 to 0.44 /V in
band 15, ring bench, schematic) κ·Icp stays within 6% of its mean over the bands. To follow a
ring whose κ changes, move Ibase by the ratio of the new κ to the old one in the bands near
800 MHz, and move the legs if the ratio between the slowest and fastest band changes.

Figures from the detector-and-pump bench (schematic, no mismatch). The band is the one nearest
800 MHz at VCTRL = 0.9 V, κ is measured on the ring at that band between 0.8 and 1.0 V, and Icp
is the mean of the UP and DN currents at the lock voltage.

| corner | band | κ (/V) | lock VCTRL (V) | Icp at lock (µA) | α at lock, κ·Icp/(C·f_ref) |
|---|---|---|---|---|---|
| tt | 8 | 0.679 | 0.909 | 173.2 | 0.231 |
| ss | 15 | 0.441 | 0.835 | 228.8 | 0.198 |
| ff | 3 | 0.894 | 0.884 | 133.6 | 0.235 |

Icp by band and VCTRL (µA, same runs):

| corner | band 0 at 0.5 / 0.9 / 1.3 V | band 7 at 0.5 / 0.9 / 1.3 V | band 15 at 0.5 / 0.9 / 1.3 V |
|---|---|---|---|
| tt | 116.2 / 116.0 / 111.5 | 166.3 / 166.0 / 158.3 | 223.2 / 222.7 / 209.4 |
| ss | 121.0 / 120.4 / 98.3 | 172.2 / 171.5 / 137.2 | 228.5 / 227.5 / 178.1 |
| ff | 113.0 / 112.8 / 111.4 | 161.9 / 161.6 / 159.4 | 217.8 / 217.3 / 214.0 |

The first loop settled at 0.70 to 0.75 of the α predicted at mid-compliance, so these sizes should
settle near 0.14 to 0.18. That has not been run yet: the loop bench gives the settling α.
