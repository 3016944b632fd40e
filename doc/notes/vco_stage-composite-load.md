# vco_stage: the composite load

The reference cell ("Low-Power High-Tuning Range CMOS Ring Oscillator VCOs", section II-A, Fig. 1
and 2) adds nMOS M7/M8 to the pMOS M3/M6 so that the load at the drain of M3 reads
Z = 1/gm3 + s·Cgs3/(gm3·gm7), eq. (3). Fig. 2 takes the gate of M3 as reached only through M7 and
its own Cgs. In our cell M3/M6 are the feed-forward pair, so their gates are driven hard by the
output two stages back.

## The reading that failed

Read literally, M7 is an nMOS from the feed-forward gate to the output of the same side. That gate
and that output belong to different stages and are both driven, so M7 is a resistor between two
stage outputs about 90 degrees apart. With a minimum device the ring did not start (first-pass
prototype deck, tt, bands 0 and 15, every node near 0.55 V). With a long one (W=0.42, L=1 to 8, the
stage of the second pass with a W=4 latch) the ring ran but lost 5 to 10% at L=1, band 15 stopped
at 0.9 V with L=4 and L=8, and band 0 at L=8 ran faster than band 4, so the band order broke.

## What is built

Each side has its own active-inductor load beside the feed-forward pair: pMOS M11 (M12) from the
starved node PS to the output, whose gate is fed from that output through a long nMOS M7 (M8,
W=0.42, L=4, gate at VDD). This is Fig. 2 exactly, with M11 in the place of M3, and it keeps the
feed-forward pair and the VCTRL control on pMOS as they were. M7 is long to bring the zero
gm7/Cgs11 below the lowest band.

An AC test of one side (tt, PS held at 1.6 V, 20 uA drawn from the output, which sits at 0.39 V)
shows what eq. (3) predicts. With M7 the impedance is 7.8 kohm at 100 MHz and rises past the zero at
0.26 GHz, reaching 112 kohm with a phase of +87 degrees at 800 MHz. With M7 shorted (M11 a plain
diode) it stays at 7.1 kohm with a phase of -8 degrees.

In the ring (prototype deck with the current cells, tt, VCTRL 0.9 V) the inductive term shows as
speed against the same pMOS wired as a diode:

| band | with M7/M8 (MHz) | M7/M8 shorted (MHz) | no M11/M12, M7/M8 (MHz) |
|---|---|---|---|
| 0 | 412.7 | 395.8 | 432.6 |
| 8 | 826.5 | 800.4 | 850.6 |
| 15 | 973.8 | 948.6 | 993.2 |
| 15, VCTRL 0.35 V | 1122.6 | 1103.8 | 1133.3 |

Note that the load is not free in this cell. Its current comes from the same starved node as the
feed-forward pair and the latch, so removing it altogether makes the ring 1 to 5% faster. The
inductive gate path wins back 2 to 4% of what a resistive load of the same size would cost, most in
the low bands.
