# model: the analog blocks as real numbers

The model in `model/` stands in for every analog block when the logic is simulated and when the
loop is run for longer than a transistor deck allows (lock from reset, loss of reference, the
loop's gain over every band and N). It runs in Icarus with the logic, at the timescale of the
RTL (1 ps / 1 fs), and takes every figure from block runs at the corner it stands for.

## How it works

The ring is a loop of half a period with one inversion. Every edge of the mux output `m` comes
back at x3, inverted, half a period later, with the period taken from f(VCTRL, band) at that
moment. The mux passes REF instead of x3 while SEL is high, so a held ring, a replaced edge and a
stretched pulse all come out of the same two lines.

The error the loop works on is the one at the mux, e = (x3's own Nth rising edge) - (REF's rising
edge). A positive e means REF led and the ring is slow. The detector turns each window's error
into a charge on the loop capacitor,

    q(e) = q0 + g (e - zone)    for e > zone, with g the slope while REF leads,

and the same with the other slope and sign for e < -zone. The slopes, q0 and the dead zone come
from the detector and the pump together, driven through kit inverters, at the lock point of
N = 16, with windows at 0, 30, 100 and 300 ps either way. Each side is fitted over its three
windows, so the slope is the one a large error sees. The charge is scaled by the pump's current where VCTRL sits, over the current where it
was measured, and by the band's legs. Between windows VCTRL moves only with the pump's idle
leakage and the trim DAC, or, with CP_EN low, with the leakage measured with the pump off at both
ends of the trim.

For a small error this is the plan's first-order loop, e[k+1] = (1 - alpha) e[k], with
alpha = kappa g / (C f_ref), kappa the ring's |df/dVCTRL| / f at the lock voltage and g the
detector's slope where the pump sits.

## Blocks

| module | what it models | parameters from |
|---|---|---|
| `ring_model` | half-period delay loop, f(VCTRL, band), supply and temperature factors | ring runs of every band at five VCTRL points, two more about each lock point, the reference band at 1.71 and 1.89 V and at -40 and 125 C |
| `rmux_model` | edge replacement | none |
| `seldiv_model` | count of N, aligned start, window end, time-outs, MISS, DIV, REFW and FBW | the plan's window timing (not yet a block run) |
| `pfd_model` | tri-state detector reset by the window, SIGN from DN's edge, LDET | detector and pump run, LDET threshold from the plan |
| `cp_model` | charge on C, idle and hold leakage, trim DAC, preset with its time constant, compliance | pump DC sweeps of band 0 and the four one-bit bands (the other bands as the sum of their legs), HOLD in band 0, preset runs, capacitor ramp |
| `clkmux_model` | glitch-free switch to the reference, LOS lets go of a dead reference | none |
| `pulse_check` | every output pulse against 40% of the selected clock's period | none |

The parameters travel in a plain `name = value` file (`+params=FILE`), written by
`benches/blocks.py` through `python3 benches/model.py --write-params FILE`. Its first line says
which command, corner and run wrote it.

## Assertions

Each failure prints a line with its time and counts in `assertion_failures`, which the model
copies once a nanosecond.

| assertion | where |
|---|---|
| VCTRL within the pump's compliance (UP and DN within 10% of each other in every band) | `cp_model`, once per excursion |
| no output pulse under 40% of the period of the clock selected | `pulse_check` |
| REF never more than 0.1 T ahead of x3's own edge | `mdll_model`, each window with both edges |
| N within 12 to 18 while injection is on | `mdll_model` |

## Things to know

- The model puts no delay on the reference path, so REFD, REFS and REF_IN are one signal. The
  detector's zero is taken to be the mux's (the plan's construction); the transistor benches judge
  that.
- The window's end (a quarter period after the later edge) and the three time-outs (12 ns
  aligned, 5 ns in acquisition, T/4 + 100 ps locked) are the plan's figures. The `seldiv` bench
  measures them, but not yet in a form the characterisation can take.
- After a MISS the next window is aligned (long time-out, detector off) but opens at its count,
  so DIV keeps running while REF is away. The note "model: DIV stopped while REF was low" gives
  the reason.
- Supply and temperature scale the whole tuning curve by factors measured in one band at
  VCTRL = 0.9 V. The pump's current is not scaled with them.
