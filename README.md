# thorn-edge

thorn-edge is a multiplying DLL for SKY130 (sky130A, 1.8 V core devices). It takes a 50 MHz
reference and gives N x 50 MHz (N = 12 to 18, 600 to 900 MHz) at 1.8 V +-5% from -40 to 125 C,
with a duty-cycle corrector, as the sampling clock of a data converter on the same die (200 fF
sampler load). Every N ring periods the reference's rising edge takes the place of the ring's own
edge, which clears the ring's accumulated jitter.

The ring is three feed-forward differential stages with a composite pMOS/nMOS load, after "Low-Power
High-Tuning Range CMOS Ring Oscillator VCOs" (ICSE 2008, section II-A). A control voltage on the
stages' pMOS devices tunes it, and four switched pMOS legs set one of 16 bands.

## Block diagram

```
                 +------------ x3 (the ring's own edge, before the mux) --------------+
 REF_IN -> se2d -> refdrive -> REFD -> rmux -> m -> stage1 -> x1 -> stage2 -> x2 -> stage3 -+
             |                   |        ^ SEL                 |
             |              d2s_ref     seldiv <- CK3 <- d2s_fb <- x3
             |                   |        ^  \                   +-> d2s_out -> dcc -> clkmux -> outbuf -> CLK_OUT
             |                 REFC ------+   REFW, FBW -> pfd -> UP/DN -> cp -> VCTRL -> stages    ^
             +-- REFS (CMOS copy) -> seldiv, clkmux (bypass) --------------------------------------+
 bias (beta multiplier, start-up) -> IB of se2d, d2s, cp, dcc
```

The reference reaches the mux through a copy of the ring's stage (`refdrive`), so REFD has the
ring's swing, common mode and slope, and the two `d2s` copies on the mux inputs see the same
waveform. The detector therefore nulls the error where the mux sees it.

| cell | kind | what it does |
|---|---|---|
| `vco_stage` | xschem | feed-forward delay cell, composite load, VCTRL on pMOS, 4 band legs |
| `rmux` | xschem | differential 2:1 on the third stage's output, reference edge in with SEL |
| `se2d` | xschem | 50 MHz CMOS reference to a skew-matched differential pair, and REFS |
| `seldiv` | xschem | divide-by-N (N = 12 + NSEL), select window with its time-outs, aligned start, MISS, DIV |
| `pfd` | xschem | tri-state detector with reset delay and window reset, SIGN and LDET flops |
| `cp` | xschem | replica-biased pump with legs by band, signed 6-bit trim DAC, presets, 10 pF MIM |
| `bias` | xschem | beta multiplier with start-up |
| `d2s` | xschem | ring tap to a rail-to-rail clock (three copies) |
| `dcc` | xschem | continuous duty-cycle corrector with HOLD |
| `clkmux` | xschem | glitch-free 2:1 to the reference bypass, LOS releases a dead input |
| `outbuf` | xschem | tapered inverters into 200 fF |
| `ring` | SPICE | three stages and the mux (`spice/ring.spice`) |
| `mdll_core` | SPICE | every analog block wired as above, codes as inputs (`spice/mdll_core.spice`) |

## How the loop runs

The transistor loop is exercised as `mdll_core` with its codes as inputs. At power-up the ring
runs free in the band that the search would pick (nearest 800 MHz with VCTRL at mid-compliance,
0.9 V) while the pump holds VCTRL at the fast preset (7/16 of the supply, 0.777 V in the loop bench at
tt, schematic), so the
ring starts a few % fast of any lock point in the band. When INJ_EN rises, `seldiv` opens its
first window at the first ring falling edge while the reference is low and holds the ring there
until the reference rises. The detector is kept out of that aligned window, because the wait is
not a frequency error. From then on every Nth ring edge is replaced by the reference edge and the
pump removes a share alpha of the error each reference period, with no overshoot:
e[k+1] = (1 - alpha) e[k].

The loop's gain follows from the ring's gain, the pump current and the loop capacitor:
alpha = kappa Icp / (C f_ref), with kappa = |df/dVCTRL| / f. The ring's kappa falls from about
0.88 /V in band 0 to 0.44 /V in band 15 (ring bench, tt, schematic), so the pump's legs follow the
band code (Ibase 10 units of 10 uA, steps of 0.5, 1, 2 and 4 units). The loop bench at tt
(schematic) puts alpha at 0.174 from the measured gains, so the sampled loop's bandwidth,
-ln(1 - alpha) f_ref / 2 pi, is 1.52 MHz, under 2 MHz.

### Interface of `mdll_core`

| port | dir | meaning |
|---|---|---|
| REF_IN | in | 50 MHz reference, CMOS |
| CLK_OUT | out | N x 50 MHz to the sampler (200 fF) |
| BAND0..3 | in | ring band, 0 slowest |
| NSEL0..2 | in | N = 12 + NSEL (0 to 6) |
| TRIM0..5 | in | signed static-offset trim, TRIM5 the sign; a positive code slows the ring |
| INJ_EN | in | edge replacement on; its rising edge starts the aligned window |
| ACQ | in | long window time-out for acquisition (8.5 ns in this cut, seldiv bench, tt) instead of the short locked one |
| CP_EN | in | pump and trim DAC on (off steers the DAC into a dummy and keeps its code) |
| VCP0, VCP1 | in | VCTRL preset: 00 off, 01 mid (0.9 V), 1x fast (about 0.79 V) |
| BYPASS | in | CLK_OUT from the reference |
| LOS | in | loss of reference: SEL low, pump and DAC off, clock mux releases the reference |
| RSTB | in | resets the divider and window state |
| HOLD | in | duty corrector keeps its correction (acquisition, bypass) |
| ENB | in | bias off |
| DIV | out | divided ring clock for the logic |
| MISS | out | the last window ended with no reference edge |
| SIGN | out | retimed detector sign, 1 when the reference led |
| LDET | out | 1 when the last window's error was over about 60 ps |
| VCTRL | inout | control voltage, for probing |

### The logic still to come

The sequencer, band search, lock and loss detection, trim loop and registers are not built yet;
in the transistor loop their outputs are held as inputs. Besides the plan's states, one rule was
added by the second reading of the plan: after 10 us in HOLD the logic applies the mid preset so
that DIV keeps running near the middle of the band, and it leaves HOLD once REF has been steady
for 64 periods, judged with a ratio window of 1:4 to 4:1, so that a reference that returns after a
long drift always gets back to SEARCH.

## Results

The table is signoff's own (`spec/table.md`) from a whole `signoff run` on a clean clone, with the
bench of each row added. Every figure is on the schematic, at the corner named in "Where". Rows
that are not measured have no bench or model yet, or their run did not give the figure; each
stands in `signoff/pending` with its reason.

| Row | Bench | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| lowest frequency reached, lowest band, Vctrl within the pump's compliance | ring | at most 600 | 408.86 | MHz | ff | 291.94 | 408.86 | met on the schematic |
| highest frequency reached, highest band, Vctrl within the pump's compliance | ring | at least 900 | 912.97 | MHz | ss | 912.97 | 1439.1 | met on the schematic |
| overlap of each pair of adjacent bands, one value a pair | ring | at least 5 | 31.15 | % | ss | 31.15 | 71.07 | met on the schematic |
| integrated random jitter 10 kHz to 25 MHz at 800 MHz (estimate) | noise | at most 10 |  | ps |  |  |  | not measured |
| integrated random jitter, stretch (estimate) | noise | at most 7 |  | ps |  |  |  | not measured (stretch) |
| ring phase noise at 1 MHz, expression minus ISF estimate | noise | no limit |  | dB |  |  |  | not measured (stretch) |
| reference spur from the static error and ripple with the ring's gain | pfdcp | at most -30 |  | dBc |  |  |  | not measured |
| static phase error after trim, magnitude | pfdcp | at most 15 |  | ps |  |  |  | not measured |
| output duty cycle after correction, into 200 fF | dcc | at least 48, at most 52 |  | % |  |  |  | not measured |
| output duty cycle after correction, stretch | dcc | at least 49, at most 51 |  | % |  |  |  | not measured (stretch) |
| shortest output pulse as edge replacement starts, share of the output period | loop | at least 40 |  | % |  |  |  | not measured |
| shortest output pulse at reference loss and at the switch to bypass, share of the period | clkmux | at least 40 |  | % |  |  |  | not measured |
| lock from reset, band search included, worst N (model) | model | at most 30 |  | us |  |  |  | not measured |
| reference periods from the last reference edge to the loss flag (model) | model | at most 3 |  | periods |  |  |  | not measured |
| free-running frequency drift over 10 us after loss of reference, magnitude (model) | model | at most 5 |  | % |  |  |  | not measured |
| frequency-tracking loop bandwidth, worst N and band (model) | model | at most 2 |  | MHz |  |  |  | not measured |
| largest phase error in the last 10 reference periods, typical corner (transistors) | loop | at most 50 | 45.7 | ps | tt | 45.7 | 45.7 | met on the schematic |
| largest phase error in the last 10 reference periods (transistors) | loop | at most 50 |  | ps |  |  |  | not measured |
| model against transistors on the settling from the start error, share of that error | loop | at most 20 |  | % |  |  |  | not measured |
| supply power locked at 800 MHz into 200 fF (transistors) | loop | at most 10 |  | mW |  |  |  | not measured |
| failed checks of the self-checking bench around the model | logic | at most 0 |  | checks |  |  |  | not measured |
| scenarios run by the logic bench, calibration failure among them | logic | at least 8 |  | cases |  |  |  | not measured |
| outputs unknown after reset in Icarus | logic | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack, slow and fast corners, 5% derate | flow | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast corners, 5% derate | flow | at least 0 |  | ns |  |  |  | not measured |
| on-chip variation derate applied, early and late | flow | at least 5 |  | % |  |  |  | not measured |
| detailed-route DRC violations | flow | at most 0 |  | violations |  |  |  | not measured |
| antenna violations after repair | flow | at most 0 |  | violations |  |  |  | not measured |

The same run gave, besides the worst figures above (loop bench, schematic):

| figure | tt | ss |
|---|---|---|
| band chosen, frequency at 0.9 V | 7, 792 MHz | 15, 792 MHz |
| kappa, pump current, loop capacitor | 0.683 /V, 130 uA, 10.18 pF | 0.419 /V, 205 uA, 10.18 pF |
| alpha predicted, alpha from the settling | 0.174, 0.130 | 0.128, 0.090 |
| start error after the aligned window | -1674 ps | -1072 ps |
| largest error in the last 10 periods | 45.7 ps | 86.4 ps |
| shortest output pulse | 39.84% | 41.58% |
| analog supply power, last 10 periods | 5.26 mW | 5.24 mW |

At tt the loop settles to about +45 ps at the mux inputs with the trim at zero, which is the
static offset the trim loop is there to remove. The ff loop did not finish within the bench's
time-out in that run.

![Tuning curves at tt](doc/img/tuning_tt.png)

![Lock transient at tt](doc/img/lock_tt.png)

Both plots are written by `tools/plots.py` from the ring and loop benches' CSV files of that run
(`make plots`).

## Running it

The project needs `signoff`, the project's sign-off command, on the PATH, with ngspice 45, xschem,
Icarus Verilog and the sky130A kit under `$PDK_ROOT`. Only a run that ends in `SIGNOFF PASS` is
signed off. Today the verdict is `SIGNOFF OPEN`, and `signoff/pending` lists every row that is
not met yet with its reason, and every part of the specification not built yet.

On a fresh machine, the main job (the closed loop at tt on transistors, printing its figures) is

    make sim

and the tests pass with

    make test

`make signoff` runs the whole sign-off, `make plots` remakes the PNGs in `doc/img/` from its
runs, and `bash .ci/run` is what CI runs. The block testbenches (`benches/*.sp`) are plain ngspice
decks, run after `make netlist` as `ngspice -b benches/NAME.sp`; their figures are quoted in the
notes in `doc/notes/`. The loop bench can swap any block for its stand-in in `spice/behavioural/`
(`python3 benches/loop.py --behavioural ring,seldiv` with the `SIGNOFF_*` variables set), which
is how the loop was first closed and how a split settling run is made.

The loop bench at tt took 2126 s of CPU (`cpu_s_loop`, loop bench, tt, schematic, one ngspice
thread, 35 reference periods after 25 ns of free run, three corners running side by side in CI).
That is over the 30 minutes a corner after which the specification splits the run into a settling
run with the fitted behavioural ring and divider and ten transistor periods from lock; the split
is not wired as the CI run yet and stands in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells and their symbols, edited in xschem |
| `spice/` | the levels above the leaves, and `spice/behavioural/` with the fitted stand-ins |
| `benches/` | the signoff benches `ring.py` and `loop.py`, and the block testbenches |
| `tools/` | measurement code used by the benches, and the plot generator |
| `tests/` | tests of the measurement code and plots; their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, design-failure notes, plots |
