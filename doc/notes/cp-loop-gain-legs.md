# cp: pump legs follow the ring's gain

The pump's current follows 1/kappa of the ring across the bands. The base leg is 11 units and
each band step adds 0.75 unit, so Icp = (11 + 0.75 b) units in band b. The band legs are 0.75,
1.5, 3 and 6 units on B0 to B3. A unit is one pMOS of W = 8.8, L = 2 fed from IB, and one nMOS of
W = 4.4, L = 1 on VBN, which the replica loop sets so that the sinks match the sources at VCTRL.
The replica is one unit.

The loop's gain is alpha = kappa Icp / (C f_ref), where C is the 10 pF MIM plus the gates of the
six ring stages on VCTRL (2.8 pF in band 4 at the lock voltage, tt). We keep alpha between 0.10
and 0.20 over the bands the search picks, which keeps the loop's bandwidth under 2 MHz and lets
a transistor run settle in about 30 periods.

## Widening the pump

With the stages' load in the model, the pump as it was (unit W = 4, L = 2) gave alpha 0.072 to
0.080 at tt, 0.058 to 0.067 at ss and 0.073 to 0.083 at ff over the searched bands (model bench,
schematic). Every leg, every leg switch, the steering switches and the replica's devices were
widened by the same factor, so the current densities and the switch drops stay as they were and
the replica still matches. Only the current scales.

The first try, a factor of 1.9, raised Icp by only 1.72 (101.4 uA against 58.8 uA in band 4 at
0.92 V, tt) and alpha over the searched bands to 0.120 to 0.133 at tt (model bench, tt,
schematic). Scaled the same way, ss would have stayed near 0.096, so we went to 2.2, which gives
116.5 uA there (1.98 times the old pump).

The trim DAC's LSB must stay near 2 ps of static error (Ilsb about 2 ps Icp / T_ref), so its
reference device MTR1 went from W = 0.5 to W = 0.675 with the pump. That gives 12.0 nA up and
12.4 nA down, or 2.06 to 2.13 ps in band 4 at tt.

## The parked trim leg

The DAC has a fixed leg into VCTRL while the pump is on. It was 16 LSB, sized for a switching
charge of -4 to -7 fC a period, but the charge that the detector and pump leave at zero error was
-0.41 fC on the old pump. That leg alone moved the zero-charge point by +40 to +48 ps (bands 5 to
2, tt, model parameters), close to LDET's 60 ps.

The charge grew faster than the pump: -1.42 fC at the factor of 1.9 and -1.90 fC at 2.2 (model
bench, tt, detector characterisation, schematic). We have not looked into why. Sized from that
charge, the leg needs 7.9 LSB (12.0 nA each), so it is now 8 LSB. Removing it instead would leave
the untrimmed offset at -16.4 to -19.3 ps over the searched bands at tt, while 7 LSB left -1.9 to
-2.3 ps, so the leg stays.

## Results

Model bench at each corner's own temperature (signoff sim with `--at temp`, schematic, the final
sizes). Icp is the mean of UP and DN at the lock point of each N in its searched band.

| figure | tt | ss | ff |
|---|---|---|---|
| bands the search picks, N = 12 to 18 | 2 to 5 | 2 to 8 | 1 to 3 |
| alpha, searched bands | 0.138 to 0.153 | 0.110 to 0.133 | 0.135 to 0.155 |
| alpha, every band and N, greatest | 0.153 | 0.133 | 0.178 |
| loop bandwidth, worst (MHz) | 1.318 | 1.132 | 1.562 |
| Icp at the lock points (uA) | 104.3 to 122.8 | 117.3 to 158.9 | 89.0 to 100.5 |
| detector charge at zero error (fC) | -1.88 | -4.56 | -3.05 |
| untrimmed offset, searched bands (ps) | +0.28 to +0.33 | -25.0 to -18.5 | -11.2 to -9.9 |
| untrimmed offset without the leg (ps) | -19.3 to -16.4 | -41.6 to -30.7 | -35.9 to -31.8 |
| trim LSB (ps) | 1.99 to 2.34 | 1.45 to 1.97 | 2.66 to 3.01 |
| compliance, UP and DN within 10% in every band (V) | 0.15 to 1.60 | 0.20 to 1.50 | 0.10 to 1.70 |

The charge at zero error changes a lot with the corner, so one fixed leg cannot null it
everywhere. The worst untrimmed offset is now -25 ps at ss, against +40 to +48 ps at tt before,
and the trim takes the rest once LOCKED. The loop bench has not been run with the widened pump,
so the transistor start runs and the settling run still show the old pump.
