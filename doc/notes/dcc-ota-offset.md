# dcc: integrator offset and slow settling

The corrector holds the average of its own output at the midpoint of RT and RB. The amplifier that
compares the two was a pMOS pair on split 10 uA tails with 800 k between the tails, into a 1/1 um
nMOS mirror, which gave a transconductance of about 2.5 uS. On the first runs of the `dcc` bench
(tt, two mismatch samples, schematic) the output duty cycle was 51.0 and 51.3% in sample 1 and
47.55 to 47.85% in sample 2, so one sample already missed the 48% limit. At 600 MHz the
corrector had not settled after 400 ns in either sample (the bench refused the figure).

Both faults come from the low transconductance. Any current error at the amplifier's output is
divided by it before it shows up as an input offset. A 1% mismatch between the two tails or the
two mirror devices is 0.1 uA, which is 40 mV at 2.5 uS, or 2.2% of duty. The same figure sets the
speed: with about 0.9% of duty per 10 mV of VC at 900 MHz and a 2 pF integrator, the loop crossed
over near 0.3 MHz, a time constant of about 0.5 us.

The amplifier now runs 4 uA a side (MT1 and MT2 at L = 2.5 um), with a W = 4, L = 2 um lvt pair,
an L = 8 um mirror and 40 k between the tails. The transconductance is about 30 uS, so the same
current errors are twelve times smaller at the input, and the tail and mirror devices are larger
and longer, so the errors themselves are smaller too. The loop now crosses over at 2 to 5 MHz,
still well below the 10 MHz pole of RA and CA.

| Run (`dcc` bench, schematic, no mismatch, hand-run models) | Corner | 600 MHz | 900 MHz |
|---|---|---|---|
| old amplifier, drive 54% and 47% | tt | not settled after 600 ns | 49.60% |
| new amplifier, drive 53% and 47% | tt | 49.90% | 49.58% |
| new amplifier, drive 53% and 47% | ff | 50.46%, VC still moving by 5 mV | 50.13% |

The sign-off figures with mismatch are in the section on results below.

## Range at 600 MHz and ff

At ff, d2s_out lengthens the high phase by about 4.7 points at 600 MHz (drive 53%, duty 57.7% at
d2s_out). The corrector then needs VC near 0.40 V, close to the end of its range, where its gain
changes fast. VC moved by about 5 mV with a period near 170 ns, and the duty by 1.4 points
between 50 ns windows. The bench now drives 52% at 600 MHz and 48% at 900 MHz (a few points
either way at d2s_out), and it only prints a figure when two runs of 40 periods agree within
0.1 point.
