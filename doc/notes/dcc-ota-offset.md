# dcc: integrator offset and slow settling

The corrector holds the average of its own output at REF, the midpoint of RT and RB. The
amplifier that compares the two was a pMOS pair on split 10 uA tails with 800 k between the
tails, into a 1/1 um nMOS mirror, which gave a transconductance of about 2.5 uS. On the first runs
of the `dcc` bench (tt, two mismatch samples, schematic, drive 46% and 54% at 600 and 900 MHz) the
output duty cycle was 51.0 and 51.3% in sample 1 and 47.55 to 47.85% in sample 2, so one sample
already missed the 48% limit. At 600 MHz the corrector had not settled after 400 ns in either
sample, and the bench gave no figure.

Both faults came from the low transconductance. Any current error at the amplifier's output is
divided by it before it shows up as an input offset. A 1% mismatch between the two tails or the
two mirror devices is 0.1 uA, which is 40 mV at 2.5 uS, or 2.2% of duty. The same figure set the
speed: with about 0.9% of duty per 10 mV of VC at 900 MHz and a 2 pF integrator, the loop crossed
over near 0.3 MHz, a time constant of about 0.5 us.

The amplifier now runs 4 uA a side (MT1 and MT2 at L = 2.5 um), with a W = 4, L = 2 um lvt pair,
an L = 8 um mirror and 20 k between the tails. The same current errors are now more than ten times
smaller at the input, and the longer tail and mirror devices make the errors themselves smaller.
RT and RB are now 1.41 um wide, since REF sets the duty directly. We did not separate how much of
the old sample 2 error came from the narrow divider. The loop now settles in about 100 ns at
900 MHz and 150 to 250 ns at 600 MHz, where its gain is lower, so the bench runs the 600 MHz
case for 800 ns.

| Run (`dcc` bench, schematic, drive 52% at 600 MHz, 48% at 900 MHz) | 600 MHz | 900 MHz |
|---|---|---|
| tt, mismatch samples 1 to 10 | 49.52 to 50.96% | 48.86 to 51.07% |
| ss, mismatch sample 1 (600 MHz case run for 1 us) | 51.09% | 51.47% |
| ss, mismatch sample 2 (600 MHz case run for 1 us) | 49.06% | 48.82% |
| ff, mismatch sample 1 | 51.41% | 51.32% |
| ff, mismatch sample 2 | 49.88% | 49.59% |

In the runs with two samples the corrector's own output stayed within 0.45 point of 50% at tt
and ss and within 0.55 point at ff. Most of the spread comes after it, in `clkmux` and `outbuf`,
which are outside the loop and moved the duty by -1.0 to +1.4 points between samples (CLK_OUT
against the corrector's output, same runs). That is what misses
the stretch row (49 to 51%). Closing the loop on CLK_OUT would remove it, but the corrector then
needs a sense input that `mdll_core` does not wire.

## Range at 600 MHz and ff

At ff, d2s_out lengthens the high phase by about 4.7 points at 600 MHz (drive 53%, duty 57.7% at
d2s_out, hand-run at ff without mismatch, 40 k between the tails). The corrector then needed VC
near 0.40 V, close to the end of its range, where its gain changes fast. VC moved by about 5 mV
with a period near 170 ns, and the duty by 1.4 points between 50 ns windows. The bench now drives
52% at 600 MHz and 48% at 900 MHz, and it gives a figure only when VC has moved less than 2 mV
over the 80 periods that are measured.
