# ring: bands, gain and delays

The ring is three `vco_stage` cells and `rmux`, four delays in the loop. Every stage is starved
from VDD through a fixed pMOS (gate at VSS) and a VCTRL pMOS (lvt), and each band bit switches in
2^k legs of the same two devices. Most of a leg's current comes through its VCTRL device (W=6.5
against 2.6, both L=1), so the top bands, where the switching core and not the tail sets the
speed, keep enough gain for 8% of tuning on each side of their lock point. The price is a high
gain in the low bands (about 1 /V at tt), which the pump's legs have to follow.

## Range by corner

Ring bench, schematic with estimated wire loads, `d2s` taps on x1 and x3, every band swept over the
pump's compliance as the bench finds it at that corner (UP and DN each held on, agreeing within
10% and each within 10% of its own current at 0.9 V, at the least and largest pump legs). Tuning
above and below is the least over the bands of the change from 0.9 V to the compliance edges.

| corner | compliance | band 0 at 0.9 V | band 15 at 0.9 V | lowest, band 0 | highest, band 15 | least overlap | least tuning above, below | least band step |
|---|---|---|---|---|---|---|---|---|
| tt | 0.250 to 1.350 V | 362.6 MHz | 1338.2 MHz | 287.7 MHz | 1531.3 MHz | 36.8% | 14.4%, 16.9% | 0.66% |
| ss | 0.350 to 1.175 V | 313.2 MHz | 1092.3 MHz | 264.6 MHz | 1232.9 MHz | 26.7% | 12.9%, 11.5% | 0.74% |
| ff | 0.200 to 1.500 V | 471.6 MHz | 1758.3 MHz | 349.6 MHz | 1974.2 MHz | 40.5% | 12.3%, 20.5% | 0.57% |

The range plan is met at every corner: at ss band 15 runs 1092.3 MHz at 0.9 V and 1232.9 MHz at
the compliance edge, and at ff band 0 runs 471.6 MHz at 0.9 V. Every curve falls as VCTRL rises,
and every band is faster than the one below it at every VCTRL point (the least step is the top
bands at the low compliance edge, where they saturate). Note that the ring runs up to 1974.2 MHz
at ff (band 15, 0.2 V), which `seldiv` has to count.

## Frequency and gain at mid-compliance

Ring bench, schematic. κ is the slope between 0.75 and 1.05 V over the frequency at 0.9 V.

| band | tt f (MHz) | tt kappa (/V) | ss f (MHz) | ss kappa (/V) | ff f (MHz) | ff kappa (/V) |
|---|---|---|---|---|---|---|
| 0 | 362.6 | 0.958 | 313.2 | 0.823 | 471.6 | 1.093 |
| 1 | 521.2 | 1.032 | 445.8 | 0.892 | 684.9 | 1.146 |
| 2 | 653.2 | 1.020 | 554.8 | 0.886 | 861.3 | 1.126 |
| 3 | 762.2 | 0.989 | 645.6 | 0.851 | 1002.4 | 1.088 |
| 4 | 851.1 | 0.962 | 722.0 | 0.803 | 1118.1 | 1.134 |
| 5 | 930.1 | 0.976 | 786.4 | 0.751 | 1236.7 | 1.037 |
| 6 | 1004.0 | 0.913 | 840.7 | 0.697 | 1339.2 | 0.940 |
| 7 | 1068.2 | 0.841 | 886.7 | 0.647 | 1421.2 | 0.853 |
| 8 | 1120.6 | 0.775 | 926.0 | 0.603 | 1488.7 | 0.777 |
| 9 | 1165.5 | 0.718 | 959.8 | 0.565 | 1545.4 | 0.708 |
| 10 | 1204.5 | 0.666 | 989.2 | 0.532 | 1594.1 | 0.649 |
| 11 | 1238.3 | 0.623 | 1014.9 | 0.502 | 1636.2 | 0.594 |
| 12 | 1267.8 | 0.584 | 1037.7 | 0.475 | 1672.2 | 0.546 |
| 13 | 1294.0 | 0.547 | 1057.9 | 0.451 | 1704.9 | 0.501 |
| 14 | 1317.3 | 0.515 | 1076.0 | 0.430 | 1733.3 | 0.463 |
| 15 | 1338.2 | 0.486 | 1092.3 | 0.410 | 1758.3 | 0.432 |

## Power and the mux's isolation

Ring and mux alone (the `d2s` taps have their own supply), interpolated along the band whose
frequency at 0.9 V is nearest 800 MHz (band 3 at tt, band 5 at ss, band 2 at ff). The isolation
runs hold SEL low in that band at 0.9 V and feed the mux's reference input from a copy of the
stage driven by CMOS edges (80 ps, 500 ohm), as in the loop. The period change is taken with that
input held high against held low, and toggling at 50 MHz (the mean period of whole periods with
the input high against those with it low).

| corner | ring and mux at 800 MHz | period change, input held | period change, input toggling |
|---|---|---|---|
| tt | 2.52 mW | 0.0020% | 0.0241% |
| ss | 2.45 mW | 0.0012% | 0.0446% |
| ff | 2.58 mW | 0.0011% | 0.0622% |

## Mux and reference driver

The mux bench (`ring_mux.sp`) drives SEL and complementary CMOS reference edges (80 ps, 500 ohm)
into the ring at tt, band 7, VCTRL 0.9 V (933.5 ps, 1071 MHz). The reference goes through one
extra `vco_stage` with both of its pairs on the CMOS edges, as in the loop.

| figure | value |
|---|---|
| mux delay, x3 to m | 163 ps |
| stage delay (stages 2 and 3, both edges) | 104 ps |
| reference driver delay, CMOS edge to REFD | 76 ps |
| mux delay, REFD to m | 142 ps |
| m while held (SEL high, REF low), highest | -1.691 V |
| REF edge to m rising | 218 ps |
| shortest pulse on m, from two periods before SEL to six after REF | 48.6% of the period |
| shortest pulse on x1, same window | 47.2% of the period |

The mux is about 1.6 stage delays. A tri-state level twice as wide and a wider inverter did not
make it faster (155 and 150 ps against 148 ps for x3 to m), since x3 then carries more of the
mux's input load (hand-run deck of the ring with the raised stage's first sizes, tt, band 7).
