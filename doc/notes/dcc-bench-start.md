# dcc bench: start state and the settling test

## Failing case

The `dcc` bench started VC at 0.5 V in every case and ran 800 ns at 600 MHz and 450 ns at
900 MHz, which took about 300 s of CPU at tt and 410 s at ff. The settled VC lies anywhere from
0.31 to 0.63 V across corners and mismatch samples, and most of each run was the approach.

A first shorter bench started VC near its settled value and stopped as soon as VC had moved less
than 2 mV between the two ends of the last 80 periods. At tt (schematic, no mismatch, 900 MHz) it
stopped after 100 periods with CLK_OUT at 48.91%, where the long run gives 49.50%. VC had fallen
by 6 mV in the first 40 periods and was passing back through its start value, so the two ends of
the window agreed while the duty was still 0.6 point low.

## Cause

Two things kicked VC at the start of every run, including the old one.

- From the DC point, Y sits at VDD and the corrector's output is high for the whole first period.
  AVG takes that pulse, and the amplifier pulls VC down before the loop recovers.
- The bias lines (IB and the d2s tails) settle about 15 mV away from their DC values once the
  clock runs, which takes some 12 periods.

The end-to-end test cannot see a dip that comes back inside the window. The old run hid it only
because the dip ended long before its last 80 periods.

## Fix

The bench now finds a start for each case. With HOLD high it probes the corrector at a held VC
and compares the mean of its output with REF, and a regula falsi search from 0.45 and 0.55 V
gives the start. The closed-loop run then starts VC there, the corrector and d2s nodes where the
last probe had them at the start of a period, and AVG at REF plus the ripple it had there. It runs
in chunks of 10 periods and stops at the first chunk end where the old test passes and the means
of the eight chunks in the window also lie within 2 mV. The largest run is the old length.

A held probe does not see the amplifier's own offset. At tt the loop settles at 0.410 V at 600 MHz
while the probes give 0.399 to 0.402 V, so that case still spends some 60 periods on the approach.

Holding VC with HOLD for the first periods of the closed loop was tried and dropped. The amplifier
output rails while HOLD is high, and on release it kicked VC by about 7 mV (ss, 900 MHz). A step
of 1/25 of a period moved `duty_pct` by 0.15 and 0.33 point at tt, so the closed loop keeps 1/50.

## Slow wander at ff

In the last full sign-off run, ff sample 9 at 600 MHz held VC within 0.1 mV per 10 periods from
period 200 to 350, and then VC fell by 15 mV by period 470. A run that stops at its first
settled window takes its figure before that fall. The cause has not been found yet.

## Two slips of the new start, and the runs after them

The clean-clone sign-off run of 8fda894 left two of its 30 samples without a figure, both at tt.
Sample 2 stopped at 90 periods at 900 MHz, when CLK_OUT had only 78 whole periods: the clock mux
lets go of the reference's first high phase 8 to 12 periods in. A run now goes at least 100
periods. Sample 9's start search at 600 MHz ran out to 0.10 V: the held corrector's error was
0.0118 and 0.0106 at 0.419 and 0.385 V, so the secant was nearly flat, and the closed loop had
not settled in its 480 periods from there. A secant step now goes at most 50 mV past the probes
that bound it.

With both, `signoff sim signoff/mdll.toml dcc` at tt, ss and ff (10 mismatch samples each,
schematic) gave all 60 figures: 48.868 to 51.072% at tt, 48.664 to 51.706% at ss and 49.648 to
51.425% at ff, within the 48 to 52% of row `duty`; 10 of them lie outside the 49 to 51% of the
stretch row. The three corners took 137, 143 and 206 s of wall time on the 8-core machine.
