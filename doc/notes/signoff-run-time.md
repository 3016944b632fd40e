# Sign-off run time

## Failing case

A whole sign-off (`.ci/run`, every bench at every corner, mismatch samples, faults) ran past CI's
120 minutes. The run before it had taken 72 minutes on a clean clone. Since then the
detector-and-pump bench drives the detector through the real mux-input paths, and the mux has its
keeper, which slowed every ring run.

## Where the time went

`signoff` runs the rows' jobs eight at a time in the order of the locked rows: the ring at three
corners and the 30 detector-and-pump samples first, then the loop bench at three corners, the 30
duty samples, the clock mux, the model at nine corner and temperature points, and the logic. The
loop bench at each corner is a chain of runs (bands, preset search, free runs about the lock
point, first-error runs, the 20-period lock run on transistors) and ends last.

## Fix

The figures stay as they were; only the work behind them shrank.

- Loop bench: the preset search runs the predicted code and the one below it side by side,
  predicted from the core deck's own band frequencies, in place of a linear search from code 0.
- Model bench (and the loop bench's characterisation): the pump is swept in band 0 and the one-bit
  bands, and the other bands are the sum of their legs (note on the pump's DC sweeps). A run at
  another temperature than the corner's own prints only the drift.
- Detector-and-pump bench: the lock band by bisection over the bands; the paths transient ends
  after the last charge span (note on the period order).
- Duty bench: each case starts from a probed VC and stops once VC and its 10-period means have
  settled (note on the duty bench's start).
- Every deck off the loop's lock chain runs at nice 5, so that with the machine full the three
  lock chains keep their cores.

## Runs

Clean-clone run of `.ci/run` at the merge of the first four changes (8fda894), empty HOME, this
8-core machine: 4114 s in all, 3991 s of it the specification's rows and 73 s the two faults. The
loop bench took 2678, 2548 and 3192 s (tt, ss, ff) against 80 minutes at tt before, with 4419,
3979 and 5812 s of CPU against 8527, 6899 and 10757 s. Its figures at every corner (schematic) are the
ones the runs before gave (`lock_error_ps` 28.37, 65.70 and 60.61; `spur_dbc` -32.35, -30.25 and
-35.19). A duty sample (schematic, mismatch) took 62 to 162 s of CPU against about 400 s.

That run found two slips in the duty bench's new start, both fixed after it: at tt, mismatch
sample 2 stopped at 90 periods at 900 MHz, when CLK_OUT had only 78 whole periods since the clock
mux lets go of the reference's first high phase some 12 periods in, so a run now goes at least 100
periods; and sample 9's start search ran out to 0.10 V at 600 MHz, where the held corrector's
error is flat, so a secant step now goes at most 50 mV past its probes.

With the priorities, the duty bench's two mends and the trim DAC and pump base-leg faults added,
the clean-clone run of `.ci/run` at 68b9cc6 (empty HOME, same machine) took 3697 s: 3014 s for
the rows and 664 s for the four faults, whose model reruns (nine of them) are most of that. The
lock chain reached its lock run 5 to 6 minutes into the loop bench at tt and ss and 9.5 minutes in
at ff, against 10 to 19 minutes before, and the loop bench took 31, 30 and 26 minutes of wall time
(tt, ss, ff; 3194, 2810 and 4053 s of CPU). Its figures are again those above. Row `duty` is met
there on all 60 figures (48.664 to 51.706%).

The clean-clone run at 0fb12b3 (the model bench's CPU lines moved into one helper, nothing else)
took 3585 s: 2917 s for the rows and 653 s for the faults, with the same row verdicts.

The clean-clone run at 47051b4 took 4230 s: 3354 s for the rows and 859 s for the faults, under
CI's 120 minutes but with less room than before. Two additions cost the time. Each of the 30
detector-and-pump samples now runs seldiv's window (42 to 52 s of CPU), and that bench runs
before the loop bench starts. Each characterisation now carries the VCTRL ramps, one run of the
ring under the core's loads and the points below each lock voltage (609, 567 and 755 s of CPU at
tt, ss and ff against 308 to 464 s before), and it runs twelve times in the rows and twelve in
the fault reruns. The loop bench took 2179, 1872 and 2436 s of wall time (tt, ss, ff). If the
run needs room again, the fault reruns of the model bench are the first place to look, since
each repeats the whole characterisation for a fault that moves only the pump or the trim DAC.

## Drift-only runs and the CPU count

A clean-clone `.ci/run` later took 94 minutes on one machine (702 minutes of CPU) and 72 on
another. CI now counts CPU rather than wall time, because a machine may have fewer cores than
this one's eight, and the aim is under 400 minutes for the whole run, faults included.
`.ci/run` prints its wall time and CPU (user and system, in minutes) on its last line, also when
a step fails. It makes itself a child subreaper first, so a process that detaches from its parent
is reparented to the script and its CPU still lands in the count, and a child still running at the
end is counted with the CPU it has used so far.

Row `freerun_drift` is judged at -40 and 125 C at every corner, and its runs print only the
drift. Until now each of them still characterised the blocks as a whole run does, and the
trim DAC fault repeated six of them. The drift bench holds each N in its searched band, so a
drift-only run now measures:

- the pump, the presets, the core's ring and the detector, as a whole run does,
- every band at the two grid points about mid-compliance (0.65 and 0.9 V), which is all the band
  search reads,
- the searched bands' whole grid with VCTRL's load, and the points about each lock voltage.

The supply and temperature runs are left out, because the drift bench runs at the run's own
supply and temperature, where the model's ring takes no scale. A band that is not searched has
its two points only, so a turn of its curve above them does not end the model's VCTRL range,
and its load is held flat past them. The run says so in a note. The row's own run at the
corner's temperature (ss at 125 C, ff at -40 C, folder `ss_temp_125.0`) is now drift-only as
well, since the plain corner run gives every other figure. A folder named any other way is taken
as a whole run.

Hand runs (`signoff sim`, model, tt at -40 C, schematic, two ngspice at a time):

| run | freerun_drift_pct | cpu_s_blocks | cpu_s_model |
|---|---|---|---|
| whole characterisation | 0.3155 | 721 | 37 |
| drift only | 0.3155 | 658 | 35 |

Every parameter the drift bench reads in the searched bands (3 to 7) came out the same to the
last digit. The machine was busier in the second run, where the same detector deck took 87.5 s
against 68.9 s. Deck by deck, the 80 grid runs (460 s) became 32 mid-compliance runs (228 s) and
15 runs of the searched bands (108 s), and the lock points lost the four supply and temperature
runs. Taken at the first run's load, the drift-only run is about 28% cheaper. A third run
gave 0.3155% again with 605 s and 51 s (its detector deck 89.1 s).

The trim DAC fault is still caught by row `freerun_drift` in a drift-only run. With its patch
applied to a copy of the tree, the hand run at tt and -40 C gave `freerun_drift_pct` 26.058%
against 5% (`cpu_s_blocks` 686, `cpu_s_model` 48, on a machine as busy as in the second run
above). Its six runs in a sign-off are now all drift-only, where four were before and the two at
the corners' own temperatures were whole runs. The fault with the pump's base legs doubled still
needs whole runs, because row `loop_bandwidth` reads every band's curve and the alpha table.

The loop bench characterises the blocks again for its model comparison, at the same corner as
the model bench's own run (609, 567 and 755 s of CPU at tt, ss and ff in the 47051b4 run). The
two are left apart, because benches share no results and nothing writes a cache.

In the 47051b4 run the detector-and-pump samples at ff took 409 to 781 s of wall time, against
135 to 230 s at tt and ss. By hand, one at a time, the same samples need no more work than the
others. Sample 9 (781 s in the sign-off) used 183 s of CPU and stops before the window run,
because its loop locks outside the errors simulated. Sample 8 (577 s) used 212 s and sample 1
(167 s) used 286 s, on a machine shared with other work. The paths deck takes 126 to 170 s of
that and seldiv's window about 58 s, and both have a fixed length. The long ff samples are the
ones that waited for cores, because they run beside the loop benches and the model's
characterisations. Their work was left as it is.

## Faults on short benches, no stand-in run, shorter block decks

After the 575b572 run the whole `.ci/run` still took 95.5 minutes and 666.9 minutes of CPU, and a
later CI run of the same work took 6002 s. Four cuts followed, each with its figures unchanged or
moved by less than the benches resolve.

- The trim DAC fault is caught by the pump's own test on transistors (`tests/test_pump.py`, a
  few seconds) in place of six drift-only model runs of about 750 s of CPU each (note on the trim
  DAC fault's test). The pump base fault stays on row `loop_bandwidth`, because one circuit fault
  must move a row of the model, and it is back in CI.
- The loop bench's stand-in settling run is gone (note on the stand-in alpha). Its model
  comparison characterises only what the step response reads: the drift bench's set of block runs
  with the start run's band in full. At tt the bench took 3455 s of CPU with every lock-run
  figure as before (`signoff sim`, a machine with other work on it).
- LDET's threshold decks space their windows 10 ns apart in place of 20 ns. They read no charge,
  and the thresholds came out the same (71 and 61 ps at tt), with the four decks at 127 s of CPU
  against about 185 s.
- The block ring runs are a third shorter (28, 16 and 12 ns by band group, with VCTRL's ramp half
  of that). Frequencies moved by 0.07% at most at tt and -40 C, and band 0 at ss and -40 C still
  gives five periods (203 MHz at 1.45 V). A ring deck of twelve runs took 45 s against 66 s.

The detector-and-pump bench's paths deck was also tried with a 20 ps time step in place of 10 ps
(tt sample 3, run alone). It took 94 s against 137 s, but the charges moved by up to 0.47 fC, which
is about 4 ps of error at the pump's slope, so the step was kept.

## KLU, and no LDET decks in drift-only runs

The 82fdd74 run took 96.0 minutes and 643.0 minutes of CPU. By bench, the CPU went to the loop
bench (3692, 3375 and 4839 s at tt, ss and ff), the 30 detector-and-pump samples (about 300 s
each: the paths deck 160 s, seldiv's window 77 s, the ring and pump runs the rest), the model's
nine runs (761 to 1222 s of block decks and 77 to 227 s of model runs each), the 30 duty samples
(64 to 151 s each) and the pump base fault's three whole model runs.

Two cuts followed.

- Every transient deck but the loop bench's now runs with KLU as ngspice's linear solver. Deck by deck, run alone at
  tt with the 82fdd74 run's headers and cells: the loop's first-error deck 65.6 s against 89.0 s,
  the detector-and-pump paths deck 129.2 s against 162.4 s, an LDET deck 29.3 s against 35.3 s, a
  ring grid deck 30.9 s against 32.9 s, seldiv's window deck 76.9 s against 80.1 s and a duty deck
  88.3 s against 93.9 s. A pump DC deck gained nothing. The loop's first-error deck moved x3's
  edges by at most 4.4 ps after 47 ns of free run and VCTRL by 8 uV, which is the size of the
  solvers' own rounding in a free-running ring. The loop bench was run with KLU too (tt,
  `signoff sim`, schematic): its CPU fell from 3692 to 2462 s, but the lock run began 11.1 ps
  off in place of 6.4 ps and `lock_error_ps` came out 50.72 against 47.59, over the 50 ps of row
  `lock_typical`. The row has no margin while the loop settles on the detector's offset, so the
  loop bench keeps the default solver until the detector's zero is mended.
- A drift-only characterisation (the model's six runs at -40 and 125 C, and the loop bench's own
  for its model comparison) no longer runs LDET's four decks, about 170 s of CPU each time. The
  drift and step benches drive ACQ and never read LDET, and the model gives an unknown LDET when
  the parameters carry no threshold, so a bench that did read it would see X.

The model bench at tt with both cuts (`signoff sim`, schematic, with a loop bench of another
branch beside it) gave the same rows as before (`loop_bw_mhz` 1.32, `lock_time_us` 24.43,
`freerun_drift_pct` 0.4788 and 0.5336 at -40 and 125 C), with 875, 682 and 574 s of block CPU at
27, -40 and 125 C against 937, 887 and 761 s in the 82fdd74 run.

## What the drift bench reads

A drift case locks N in its searched band from 10 mV fast of the lock point, first with ACQ and
then with CP_EN and the windows running. It stops REF high or low, sets TRIM to 31 or -32, and
asserts LOS two reference periods later with CP_EN and INJ_EN low (`model/drift_bench.sv`). The
model fetches every parameter at time 0 and stops on a missing one, so the file must hold them all.
The block runs bear on the drift as follows.

| block run | what the drift bench reads from it |
|---|---|
| detector charge | the slopes, zero and dead zone, in every window while locked and in the window after REF stops low, where x3's lone edge pumps a quarter of a ring period and 100 ps of lag |
| pump UP and DN | the searched bands and `pfd_band`, which scale each window's charge, and every band through the compliance, which decides the N that are run |
| idle leakage and trim step | the searched bands, over the two periods from REF's stop to LOS |
| HOLD leakage | band 0's, which stands for every band |
| presets | code 0, the middle of the compliance that the band search reads, and `c_loop` from the same deck's ramp (PRESET_EN is never asserted, so the other codes and the time constant are not read) |
| every band at 0.65 and 0.9 V | the frequency, for the band search, and the load in a searched band only |
| searched bands in full | the frequency at every grid point (lock point, turn of the curve, `vctrl_max`), and the load only at the grid points on either side of the lock |
| points about each lock | those near a lock in their band |
| core ring | the scale on every curve |

The lone edge after a low stop gives most of the drift. At ss and 125 C, N = 12 with TRIM 31
drifts by 0.477% with REF stopped low against 0.105% with REF stopped high.

The model bench's drift-only runs now measure for the drift bench alone (`drift_bench_only`). A
searched band's grid point gets VCTRL's ramp only where the 45 mV about a lock reaches its load,
and the points 80 and 120 mV below a lock are run only where they lie within 45 mV of another lock
in the band (band 3 holds N = 12 and 13 at ss). The run names both in notes. The loop bench's
characterisation and the whole runs get what they got before. The drift bench starts 10 mV from
the lock and moves VCTRL by the drift over kappa, 6 mV at ss and 125 C. Where a case moves it by
over 20 mV the bench says so in a note, because its figure may then differ from a whole
characterisation's. The preset's time constant stays in the preset deck. It costs 2.6 s of the
deck's 7 s, and no cheaper run gives a value for it.

Hand runs (model bench, ss at 125 C, folder `ss_temp_125.0`, schematic, beside two loop benches):

| run | freerun_drift_pct | cpu_s_blocks | searched and lock decks |
|---|---|---|---|
| before, four ngspice | 0.4770 | 424 | 130.3 s |
| after, four ngspice, first version | 0.4770 | 413 | 103.8 s |
| after, four ngspice, a quieter machine | 0.4770 | 335 | 86.8 s |
| before, two ngspice, side by side with the next | 0.4770 | 360 | 106.2 s |
| after, two ngspice | 0.4770 | 331 | 82.4 s |

The pair run side by side is the fair comparison, 29 s of block CPU (8%) less, of which the decks
that changed give 24 s and the detector and core ring decks' spread the rest. Every one of the 28
cases gave the same drift to the five decimals the bench prints, and the case named is N = 12,
TRIM 31, REF stopped low in each run. The lock points, kappa and the detector and pump figures came
out the same to the last digit, and the curves are the same within 39 mV of every lock. Repeated
runs wrote the same parameter files. The first version ran one grid point of band 4 again with
the ramp, since its lock moved past the load's point once the points about it were in, so the
lock foretold from the mid-compliance segment is now given 10 mV more. The rest of the block CPU
is all read by the drift bench. Leaving the ramp off the bands that are not searched would need
the searched bands' mid-compliance points run again, which costs more than it saves while six
bands are searched.

## Ledger

The whole sign-off is to stay under 75 minutes of wall time and 400 minutes of CPU on this
8-core machine with the parts still to come included: the drawn ring's configuration (the ring
bench on the extraction at three corners, DRC and LVS, the layout fault) and the noise bench (its
own lock point at ss, the charge kicks and the transfer decks, `.noise`). `tools/ledger.py` holds
each part's allotment (`PLANNED_CPU_MIN`) and sets a run folder's `cpu_s_run` and `wall_s_run`
lines against it; `.ci/run` prints its table after the sign-off, beside the run's own CPU.

| part | planned CPU (min) | share of 400 | cc00653 | af786fb | 1aebce2 |
|---|---|---|---|---|---|
| ring | 6 | 1.5% | 23.7 | 19.4 | 19.6 |
| seldiv | 12 | 3.0% | 42.6 | 12.8 | 11.4 |
| pfdcp | 60 | 15.0% | not kept | 97.6 | 90.7 |
| dcc | 40 | 10.0% | not kept | 56.7 | 57.2 |
| clkmux | 10 | 2.5% | about 4.5 | 3.0 | 2.8 |
| model | 50 | 12.5% | not kept | 95.2 | 97.7 |
| loop | 120 | 30.0% | 356.8 | 220.8 | 222.2 |
| logic | 1 | 0.2% | not kept | 1.9 | 1.8 |
| flow | 5 | 1.2% | not kept | 4.8 | 5.0 |
| faults | 35 | 8.8% | not kept | at least 45.5 | at least 48.3 |
| drawn ring (to come) | 25 | 6.2% |  |  |  |
| noise bench (to come) | 30 | 7.5% |  |  |  |
| setup and build | 6 | 1.5% | not kept | not printed | not printed |
| total | 400 | 100.0% | cut off | at least 557.8 | at least 556.8 |

The last three columns are CPU minutes of the clean-clone runs (`.ci/run`, empty HOME, this
machine), from the ledger's own table for af786fb and 1aebce2; the cc00653 run was cut off in
its faults with the machine, and its column is from the bench logs read while it ran. The run's
own count (every process `.ci/run` started) was 76.2 minutes of wall time and 559.4 minutes of
CPU at af786fb, and 73.7 and 558.3 minutes at 1aebce2 (rows 3891 s, faults 502 s). A third run,
of 4a83bf0 (the docs and an unused argument of the model bench changed), took 77.0 and 593.1
minutes with the same report. The runs of
af786fb and 1aebce2 judged every row of the specification to the same figure, the same text in
both reports.

By bench and corner, the clean-clone run of 1aebce2 (written by `python3 tools/ledger.py
build/signoff/mdll` from that run's folder, faults' reruns under their fault's name):

| bench | corner | runs | CPU (min) | wall (min) | planned CPU (min) | planned share of 400 min | CPU against plan |
|---|---|---|---|---|---|---|---|
| ring | ff | 1 | 7.2 | 7.2 |  |  | 120% |
| ring | ss | 1 | 6.1 | 6.1 |  |  | 101% |
| ring | tt | 1 | 6.4 | 6.4 |  |  | 106% |
| ring | all | 3 | 19.6 | 19.7 | 6 | 1.5% | 327% |
| seldiv | ff | 1 | 4.0 | 5.1 |  |  | 33% |
| seldiv | ss | 1 | 3.7 | 4.7 |  |  | 31% |
| seldiv | tt | 1 | 3.8 | 4.9 |  |  | 31% |
| seldiv | all | 3 | 11.4 | 14.7 | 12 | 3.0% | 95% |
| pfdcp | ff | 10 | 33.8 | 56.5 |  |  | 56% |
| pfdcp | ss | 10 | 28.1 | 28.2 |  |  | 47% |
| pfdcp | tt | 10 | 28.7 | 28.8 |  |  | 48% |
| pfdcp | all | 30 | 90.7 | 113.5 | 60 | 15.0% | 151% |
| dcc | ff | 10 | 19.4 | 44.4 |  |  | 48% |
| dcc | ss | 10 | 18.8 | 46.9 |  |  | 47% |
| dcc | tt | 10 | 19.0 | 42.3 |  |  | 47% |
| dcc | all | 30 | 57.2 | 133.6 | 40 | 10.0% | 143% |
| clkmux | ff | 1 | 1.0 | 1.4 |  |  | 10% |
| clkmux | ss | 1 | 0.9 | 1.1 |  |  | 9% |
| clkmux | tt | 1 | 1.0 | 1.2 |  |  | 10% |
| clkmux | all | 3 | 2.8 | 3.7 | 10 | 2.5% | 28% |
| model | ff | 3 | 36.2 | 28.9 |  |  | 72% |
| model | ss | 3 | 29.7 | 29.7 |  |  | 59% |
| model | tt | 3 | 31.8 | 30.0 |  |  | 64% |
| model | all | 9 | 97.7 | 88.6 | 50 | 12.5% | 195% |
| loop | ff | 1 | 82.4 | 41.7 |  |  | 69% |
| loop | ss | 1 | 67.2 | 36.9 |  |  | 56% |
| loop | tt | 1 | 72.7 | 39.3 |  |  | 61% |
| loop | all | 3 | 222.2 | 117.9 | 120 | 30.0% | 185% |
| logic | tt | 1 | 1.8 | 0.7 |  |  | 183% |
| logic | all | 1 | 1.8 | 0.7 | 1 | 0.2% | 183% |
| flow | tt | 1 | 5.0 | 5.2 |  |  | 100% |
| flow | all | 1 | 5.0 | 5.2 | 5 | 1.2% | 100% |
| clkmux_latch_phase (fault): build |  | 1 | not printed (1 of 1 runs) | 0.0 |  |  | unknown |
| clkmux_latch_phase (fault): clkmux | ff | 1 | 1.0 | 1.1 |  |  | 3% |
| clkmux_latch_phase (fault): clkmux | ss | 1 | 0.9 | 1.0 |  |  | 3% |
| clkmux_latch_phase (fault): clkmux | tt | 1 | 1.0 | 1.1 |  |  | 3% |
| nsel7_accepted (fault): command |  | 1 | not printed (1 of 1 runs) | 0.0 |  |  | unknown |
| pump_base_doubled (fault): build |  | 1 | not printed (1 of 1 runs) | 0.0 |  |  | unknown |
| pump_base_doubled (fault): model | ff | 1 | 17.7 | 4.5 |  |  | 51% |
| pump_base_doubled (fault): model | ss | 1 | 13.4 | 3.9 |  |  | 38% |
| pump_base_doubled (fault): model | tt | 1 | 14.2 | 4.4 |  |  | 41% |
| trim_dac_not_parked (fault): build |  | 1 | not printed (1 of 1 runs) | 0.0 |  |  | unknown |
| trim_dac_not_parked (fault): command |  | 1 | not printed (1 of 1 runs) | 0.1 |  |  | unknown |
| faults' commands on the clean copy |  | 2 | not printed (2 of 2 runs) | 0.1 |  |  | unknown |
| faults | all | 13 | at least 48.3 (7 of 13 runs print none) | 16.2 | 35 | 8.8% | at least 138% |
| ring_drawn | no runs in this folder | 0 |  |  | 25 | 6.2% |  |
| noise | no runs in this folder | 0 |  |  | 30 | 7.5% |  |
| setup and build | no runs in this folder | 0 |  |  | 6 | 1.5% |  |
| total |  | 96 | at least 556.8 (7 of 96 runs print none) | 513.8 | 400 | 100.0% | at least 139% |

- Wall time of the run, from its first file to report.json: 73.2 min against 75 min (within).
- CPU of the run: at least 556.8 min against 400 min on 8 cores (over).
- On a 2-core machine the run would take at least 278.4 min of wall time (CPU / 2) against 75 min (over).
- 7 runs print no cpu_s_run, so the CPU above leaves them out: faults.
- Wall (min) of a row is the sum of its runs, from their wall_s_run or else their logs' file times.

### Where the wall time went

Run of 1aebce2, minutes from the sign-off's first file (its folder's file times):

| jobs | start | end |
|---|---|---|
| ring at three corners, the 30 detector-and-pump samples | 0 | 7.2 for the ring, 21.5 for the samples |
| loop bench at tt, ss and ff | 11.7, 11.9 and 13.2 | 51.0, 48.8 and 54.9 |
| the 30 duty samples | 14.0 | 46.8 |
| clock mux, seldiv | 45.1 | 51.8 |
| the model's nine runs | 46.8 | 63.5 |
| logic bench, then the logic flow (the last row) | 59.0 | 64.9 |
| faults, the pump base fault's three model runs two at a time | 64.9 | 73.2 |

The loop bench at three corners starts 12 to 13 minutes in, behind the ring and the detector-and-pump
samples, and its chain (bands, presets, free and first-error runs, the code-0 deck, the two trim
decks) takes 37 to 42 minutes. The rows end with the logic flow, which starts last in the rows'
order, and the faults then take 8.3 minutes: `signoff` reruns a fault's rows with two jobs at once,
so the pump base fault's model runs go tt and ss together, then ff. With the drawn ring's
configuration and the noise bench added at their allotments (55 minutes of CPU), the run would
take about 7 minutes more on eight cores, over the 75 minutes, so the cuts are not done.

### The same decks, other CPU

The loop bench's decks in the runs of cc00653 and af786fb are the same decks, since nothing the
loop bench runs changed between the two, but took 6908, 6512 and 7986 s of CPU in the first
against 4316, 4020 and 4914 s in the second. The ring bench at tt took 463 s in the first, 378 s in the second
and 378 s by hand with nothing beside it. This machine's CPU per deck moves by up to 60% from one
run to the next with what else shares its host, so a CPU figure here is one run's, and a cut is
measured side by side or deck by deck, never across two runs.

### Cuts, one at a time

Each is kept only where the figures it feeds stay within 0.5 ps or 0.3 dB; every one below left
them the same to the digit the bench prints.

| cut | figures it feeds | what was compared | saving |
|---|---|---|---|
| the loop bench's model characterised only in the start run's band about its lock voltages, the other bands on their grid | `model_error_pct` | ss, signoff sim: every step response the same (largest gap 0.000 ps), `model_error_pct` 13.6867 both | 412.7 to 392.6 s of characterisation CPU at ss; the three ring_lock decks left out are about 43 s by deck |
| the model's six drift-only runs measure for the drift bench alone (note section above) | `freerun_drift_pct` | ss at 125 C, side by side: 0.4770 both, every parameter the drift bench reads the same | 360 to 331 s of block CPU a run (8%), six runs a sign-off |
| the seldiv bench runs its count deck alone unless `SELDIV_WINDOWS=1` | none yet (`seldiv_count` prints no `count_slip`); the count figures are the count deck's, unchanged | tt, signoff sim: `count_fastest` 18, `count_1800mhz` 16, as with the window deck | 839, 808 and 911 s of CPU (cc00653) to 258, 252 and 258 s (af786fb) at tt, ss and ff; three jobs of 18 minutes of wall time no longer hold threads ahead of the model |
| the model bench's LDET sides side by side, then beside the detector's charge deck; the model's cases (alpha steps, drift, lock and loss) eight at a time | every model row | tt at 27, -40 and 125 C, signoff sim: every printed figure, the alpha table and the parameter file the same | no CPU; a whole run's wall time 538 s, then 417 s, then 251 s, which shortens the pump base fault's reruns (run two at a time) and the model's end of the rows |

Not taken, or not tried here:

- Shorter lock decks. The first window follows the aligned restart and the judged windows must be
  16 past it, so 17 periods is the least; at ss the pair decks still moved 0.73 ps a window over
  their last 16, so a shorter deck would judge windows that have settled less.
- Trim decks without the output path: a review deck saved 6% of its CPU and moved the detector's
  error by 1 ps through the shared bias.
- The detector-and-pump paths deck at a 20 ps step: the charges moved by up to 0.47 fC, about
  4 ps of error (section above).
- The code-0 deck replaced by the armed copies' threshold found on a short chain, so that the two
  codes about the turn run side by side from the start. That is the detector work on the
  product's path; it would take the serial code-0 deck (688, 637 and 775 s of CPU at tt, ss and
  ff in the af786fb run, 10.6 to 13.0 minutes of each corner's chain by its files' times) out of
  the loop bench.
- The longest chain first: `signoff` starts the jobs eight at a time in the order of the locked
  rows, so the loop bench's three runs wait behind the ring and the 30 detector-and-pump samples,
  and the logic flow, the last row, starts only when a thread frees near the end.

### On a smaller machine

`nproc` here gives 8, so nothing was cut for a smaller one. On 2 cores the run is bound by its
CPU: 558.3 minutes of CPU over two cores is about 280 minutes of wall time, over CI's 120
minutes; it would fit there only under about 240 minutes of CPU, less than half of what it takes
now.

## Past CI's 120 minutes: committed model parameters and one round of trim decks

### Failing case

CI's own run of the seldiv close's mend (c15d85f and the commits after it) stopped at its
7200 s, and the clean-clone run of c15d85f here was stopped 31 minutes in. The machine of this
session ran the unchanged benches slower than the one of the 208ebae run: the ring bench 653 s of
CPU at tt (432 s a corner there), a detector-and-pump sample 428 and 439 s (about 330 s), a duty
sample 183 and 192 s (about 154 s), the model bench 3378 s at tt over its three temperatures
(about 2450 s) and the loop bench 7482 s at tt (about 6600 s), each by `signoff sim`, schematic,
with two to four other benches beside it. CI's own test command took 161 s against 140 s here
beside a loop bench. The sign-off's 802.8 minutes of CPU in the run of 208ebae are thus about
1080 minutes on this machine, and a run on eight cores is bound by its CPU: over 130 minutes.

### Where the CPU went

The loop bench at tt (7482 s, `signoff sim`, schematic) spent 3849 s in its three lock decks
(code 0, then two codes side by side), 1182 s in its two start runs, 1584 s in the free, first-error
and block decks of its chain and 802 s in the block decks that characterised the blocks for its
model comparison. The
model bench at tt spent 1290, 862 and 713 s of block CPU at 27, -40 and 125 C and 467 s in the
model. Each characterisation's pump sweeps (four decks of about 80 s at tt) fall back to gmin
stepping at every point under the sign-off's HSPICE compatibility (`ngbehavior=hsa`), about four
times the CPU of the same decks without it (a hand run of one deck: 66 s against 15 s); the
sign-off's ngspice settings are its own, so this is recorded, not changed.

### Fix

- The model's parameters are committed, written by `make params`: `model/params_CORNER.txt` from
  the corner's whole run and `model/params_CORNER_drift_TEMP.txt` from the drift row's runs, each
  with the sha256 of all that the characterisation reads on its second line (the corner's header,
  the cells' netlist, the SPICE levels, `benches/blocks.py`, `tools/measure.py`, ngspice's version
  and whether the run is whole). ngspice gives the same figures for the same inputs, so a model
  run whose inputs give that digest reads the file and runs no block deck; any other characterises
  as before, and the new project row `model_params_current` counts the parameters in which the
  corner's whole run then differs from the committed file (to six significant digits, since
  another machine's floating point may move the last one). The files of `make params` gave the
  parameters `model/params_tt.txt` held before to the last digit.
- The loop bench reads `model/params_CORNER.txt` for its model comparison in place of its own
  characterisation. Its start band's parameters are the same to the last digit, and
  `model_error_pct` came out 37.81% at tt as before (`signoff sim`, schematic).
- The loop bench's trim search takes where TRIM 0 settles from the model's untrimmed offset and
  runs the two codes about the predicted turn side by side, in place of the code-0 deck and then
  the pair (note on the loop's trim search): one lock deck less a corner, and one less on the
  bench's longest chain. At tt the model's offset, -5.8 ps, is where the code-0 deck settled.

The loop bench at tt then took 4836 s of CPU against 7482 s, and 29.5 minutes of wall time
against 54 (`signoff sim`, schematic, beside the nine model runs of `make params`).

### Run

The clean-clone run of `.ci/run` at 7c4adfd (empty HOME, this 8-core machine) took 97.6 minutes
of wall time and 661.9 minutes of CPU, against 106.7 and 802.8 in the run of 208ebae, on a
machine that ran the unchanged ring bench at 24.6 minutes of CPU for the three corners against
21.6 there. By the ledger: the model bench 16.9 minutes of CPU against 122.6 (every one of its
nine runs read its committed file: the digests of `signoff run` matched those of `make params`'
`signoff sim` runs), the loop bench 268.5 against 331.0, and its wall time 43.4, 42.1 and 46.2
minutes at tt, ss and ff against 58 to 64. Rows `lock_time`, `los_flag`, `freerun_drift` and
`loop_bandwidth` gave the figures of the characterisation runs before, and `model_params_current`
0 at each corner. The loop's lock chain reached its two lock decks 12 to 18 minutes into the
bench.

Two of the 30 detector-and-pump samples (ff 9 and 10) hit the bench's 20-minute time-out in that
run. They started as the three loop benches did, whose chains run at normal priority with three
first-error decks each, and sample 9's paths deck took 16 minutes of wall time, a deck of two
to three minutes of CPU in the other samples.
The time-out guards against a hung run only, so it is now 45 minutes; rows `static_error` and
`ref_spur` are open in any case.

The run is still over the ledger's 75 minutes and 400 minutes of CPU (`ci_run_time`): the loop
bench's lock decks and start runs, the 30 detector-and-pump samples (the paths deck about half of
each) and the 30 duty samples are most of what is left.
