# model bench: the pump's DC sweeps converge point by point

The pump's tables took more than half of each characterisation (553 s of 1125 s CPU at tt and
604 s of 1306 s at ff, model bench, schematic, one deck at a time), and there are twelve
characterisations in a whole sign-off (nine model runs, three in the loop bench).

Cause. Under the simulator settings that `signoff` gives every deck (its `.spiceinit`, with
`ngbehavior=hsa`), each point of a DC sweep of the pump restarts by gmin stepping instead of
from the last point's solution. One 12-point sweep of the UP current at ff took 6787 iterations
with those settings and 724 without them, and a sweep in 20 uV steps still stepped gmin at every
point. A single transistor and the bias cell alone sweep normally with both settings. Every DC
point of the pump costs about 1 s of CPU at tt.

## Fewer bands, the rest from the legs

Each band bit switches in one leg beside the always-on base leg, on the source side and on the
sink side, and the legs meet only at the switch nodes SP and SN. So the bench sweeps band 0 and the four
one-bit bands (1, 2, 4 and 8) and take every other band as band 0 plus the legs of its bits,

    I(b) = I(0) + sum over the bits k of b of (I(2^k) - I(0)),

for UP, DN and the idle leakage at every VCTRL point. What this leaves out is the shift of SP and
SN with the total current. The legs are not exactly binary (at tt the DN legs stand at 1, 1.74,
3.73 and 7.46 times the first), so the bench uses the four simulated legs and not their nominal ratios.

The shift matters where the source legs run out of headroom. Against all sixteen bands swept one
by one, the sum was off in DN by 0.70% at 1.45 V at tt, by 1.9% at tt and 125 C, and by 2.9% at
1.45 V and 1.8% at 1.35 V at ss, while it stayed within 0.26% at 1.15 V and below. DN is
therefore swept in every band from 1.05 V up, and only the points below come from the legs.

In HOLD the bits reach the pump only through NAND gates with EN, which is low, so every band
holds exactly the same circuit, and band 0's three HOLD sweeps stand for all sixteen bands.

Largest error of the tables as they are now made, against all sixteen bands swept one by one
(pump sweeps of the model bench, schematic):

| corner | UP | DN | idle leakage | HOLD leakage |
|---|---|---|---|---|
| tt, 27 C | 0.15% (band 15, 0.35 V) | 0.07% (band 15, 1.15 V) | under 0.1 fA | under 0.1 fA |
| ff, -40 C | 0.10% (band 15, 1.05 V) | 0.04% (band 15, 1.15 V) | under 0.1 fA | under 0.1 fA |
| ss, 125 C | 0.37% (band 15, 0.35 V) | 0.26% (band 15, 1.15 V) | 0.14 pA of 133 nA | under 0.1 fA |

Every run also sweeps band 15 at 0.35, 0.65 and 0.95 V (UP and DN) and in HOLD. If band 15 misses
the sum of its legs by more than 1% of the current, the run sweeps every band as before, with a
note, and if HOLD in band 15 differs from band 0 by more than 1% of the leakage, the
characterisation stops. The pump's decks now hold 214 DC points in place of 582.

At tt and ff the parameters differ from the full tables only in the derived UP and DN currents
(by the errors above) and in HOLD by under 1e-6 of the leakage, and every figure the model bench
prints is unchanged (model bench, tt and ff, schematic).

## Attempts taken back

One sweep for all states. All the pump's states (band, UP, DN, idle, HOLD at three trim codes)
were made steps of a second sweep source driving the inputs, so that one DC sweep covered them
all. Without `signoff`'s settings it needed 96171 iterations in place of about 184000, with every
current within 3e-6 of the single sweeps and every leakage within 3e-15 A (tt, schematic). Under
`signoff`'s settings it was slower than the single sweeps, and the model bench at tt ran past its
30-minute time-out on a loaded machine. `itl2`, `rshunt`, `vntol`, `reltol`, `pivtol` and
`gminsteps` did not bring back the convergence from the last point.

A transient staircase. UP in bands 0 and 15 was taken from a transient in which VCTRL steps
through the twelve points, with 100 ns and 300 ns on each step (tt, schematic). Only the first
point agreed with the DC sweep; the others were off by 15% to 128%, since the replica loop that
sets the sink's bias has not settled within the step, and the run took 8 s and 20 to 25 s of CPU
against about 11 s for the DC sweep.

## The other decks

Per deck at tt (CPU, one deck at a time): ring grid 312 s, detector and pump 158 s, runs about
the lock points 95 s, presets 15 s. The ring runs and the detector's run were left as they are.
The ring's frequency is the mean over every full period after the first 3 ns, and a run is as
long as the slowest ring at ss and -40 C needs. Taking only the first six periods after 3 ns
moved the mean by up to 0.21% at tt and 0.19% at ff (the same ring runs), about 2 mV of lock
voltage, so shorter runs would move the printed figures. They would need a run length from each
band's own period, which has not been tried. The detector's run at a 40 ps largest step in place
of 10 ps took 68 s in place of 158 s but moved the slopes by 4% and the charge at zero error from
-0.37 to -0.81 fC (tt).

## Runs beside the corner's own

Row `freerun_drift` is judged at -40 and 125 C at every corner as well, and nothing else is judged
in those runs. The model bench reads the corner's own temperature from the locked limits, and in a
run at another temperature it still characterises in full, since the model reads every band's
tables, but it runs only the drift bench in Icarus and prints only the drift. That leaves out the
step responses of every band and N and the lock runs, about 100 s of CPU a run. At tt -40 and
125 C, ss -40 C and ff 125 C this applies; at ss 125 C and ff -40 C the run is the corner's own and
is whole. Characterising only the bands that the drift case uses would save most of the ring
runs there as well, but the model reads all sixteen bands and the band search and the top of the
VCTRL range need every band's tuning curve, so that is left for later.
