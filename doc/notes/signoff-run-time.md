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
