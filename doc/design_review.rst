Design review
=============

Findings R1 to R9 came from a review of the plan against the specification before design work.
Each was shown by a failing case worked through the plan's own numbers, and the plan was fixed
before the circuits were drawn. S1 to S4 came from a second reading of the plan and the
specification, by reading alone; the table says for each how the blocks as built handle it.

"Covered by" names the run or part that shows the fix holds. Where that part is not built yet,
the row says so and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Injection started at a random phase with the ring 2 to 5% fast lets the reference land
       early in a T/4 window: a 107 ps low pulse at 800 MHz, windows with no reference that
       release the ring, and pumping the wrong way during pull-in.
     - serious
     - Aligned start: the first window holds the ring until the reference rises. A window ends
       d after the later of the reference and x3, or at a time-out (about 5 ns in acquisition,
       T/4 + 100 ps once locked). Acquisition starts from the fast preset, so the mux only
       holds the ring.
     - ``loop.min_pulse_pct`` on transistors (row ``runt_start``), from the fast preset with the
       aligned start: 39.84% at tt, just short, from a pulse of the fast free-running ring before
       the first window (listed in ``signoff/pending``). The model's assertion and the logic
       bench's worst start are not built yet.
   * - R2
     - The detector saw the ring's edge through the window gate and a heavier load and the
       reference through neither: 50 to 100 ps of offset outside the trim's reach, a spur of
       -28 dBc, and a detector-input bench that reads near zero.
     - serious
     - Both mux inputs reach the detector through identical paths: equal ``d2s`` copies, and
       REFW and FBW through the same gate type under the same window. The reference leaves
       ``se2d`` through a copy of the ring's stage, so both ``d2s`` copies see the same swing,
       common mode and slope. The phase error is taken at the mux inputs.
     - The ``mdll_core`` netlist (``d2s_ref`` and ``d2s_fb`` are the same cell) and the
       ``seldiv`` schematic. ``loop.lock_error_ps`` takes e between REFD and x3 at the mux
       inputs. Rows ``static_error`` and ``ref_spur`` wait for the detector-and-pump bench.
   * - R3
     - In hold the pump was off but the trim DAC kept sourcing its code's current, which moves
       VCTRL 80 mV in 10 us at 20 codes.
     - serious
     - CP_EN low (or LOS high) steers the DAC's current into a dummy and keeps the code.
     - The ``cp`` schematic. Row ``freerun_drift`` waits for the model, fed by the pump
       bench's hot leakage.
   * - R4
     - The loop is sampled: at alpha = 0.25 its bandwidth is 2.29 MHz, over the 2 MHz limit,
       and alpha spreads with the band because the ring's gain falls as legs switch in.
     - serious
     - Alpha at most 0.20 over N, band and corner; pump legs follow the band code.
     - The ``cp`` schematic (legs by band code) and the figures ``loop.alpha`` and
       ``loop.loop_bw_mhz``, which the loop bench prints from the ring's measured gain, the
       measured pump current and the measured loop capacitance. Row ``loop_bandwidth`` waits
       for the model.
   * - R5
     - The search took the lowest band that was fast enough at the fast preset, so lock sat
       within 1 to 8% of the band's fast end, and a small supply sag or warming ran VCTRL into
       its compliance edge.
     - serious
     - The band is chosen at mid-compliance (count nearest M); the fast preset is for the start
       only; bands leave about 8% of tuning either side of the lock point.
     - The loop bench picks its band nearest 800 MHz at mid-compliance by short ring runs
       (``loop.band``). Row ``band_overlap`` on the ring bench. The logic bench's ramp cases
       at N = 12 and 18. At N = 18 no band holds the ramp in the model (band 4 falls 0.8% short
       at 1.71 V and -40 C, band 5 1.8% at 1.89 V and 125 C), so ``logic_bench`` stays unmet.
   * - R6
     - A drawn ring runs at 0.45 to 0.8 of its bare schematic, which costs power and range.
     - serious
     - Floorplan wire loads in every schematic so that extraction moves a figure by 15% at
       most; 16 bands spanning about 3.5:1; ring and mux under 4.5 mW extracted.
     - The wire-load capacitors in each leaf schematic, labelled as estimates. Rows ``power``,
       ``range_low`` and ``range_high`` on the extracted ring wait for its layout.
   * - R7
     - A loss-of-reference detector that sampled REF with DIV mistook a frequency offset for a
       missing edge.
     - serious
     - LOS from MISS, two windows in a row with no reference edge, armed only in acquisition
       and lock; a watchdog in search.
     - ``seldiv`` flags MISS per window. The logic and row ``los_flag`` (model) are not built
       yet.
   * - R8
     - The logic's glitch-free clock switch could not leave a stopped reference, so the
       sequencer stalled with the pump on.
     - serious
     - LOS acts in the analog at once (SEL low, pump and DAC off, clock mux release); the
       logic's clock leaves REF by an asynchronous release.
     - The ``seldiv``, ``cp`` and ``clkmux`` schematics take LOS. Row ``runt_switch`` waits for
       the clock-mux bench; the logic is not built yet.
   * - R9
     - NSEL = 7 asks for 950 MHz, outside the range.
     - minor
     - The register block refuses NSEL above 6 and flags the write.
     - The logic, not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Hold can become permanent. REF stops while locked and hot, VCTRL drifts with leakage,
       and after about 16 us the ring is more than 8% off. When REF returns at exactly 50 MHz
       its count against DIV is outside the +-8% exit test, so the sequencer never reaches
       SEARCH. A reference lost during SEARCH on a trial band 30% off does the same with no
       leakage at all.
     - serious
     - After 10 us in HOLD the logic applies the mid preset, so DIV keeps running near the
       middle of the band. HOLD is left once REF has been steady for 64 periods, judged with a
       ratio window wide enough for any band (1:4 to 4:1).
     - The logic, not built yet. The rule stands in the logic's description in the README and
       the case in ``signoff/pending``.
   * - S2
     - One missing reference edge while locked at 900 MHz leaves the ring 378 ps late after
       the time-out. LOS stays low after a single MISS, the next reference edge is on time, and
       the mux releases a low pulse of 16% of T (19% at 600 MHz).
     - serious
     - After any MISS, ``seldiv`` keeps SEL low until REF has gone high and low again and then
       repeats the aligned start with the detector held off in that window. MISS is still
       flagged for every window, so LOS timing is unchanged.
     - The ``seldiv`` schematic and its block bench. A loop case with one skipped edge is not
       built yet and stands in ``signoff/pending``.
   * - S3
     - In the aligned start the ring waits in the first window for up to half a reference
       period, and the detector pumped that wait as a frequency error: with alpha = 0.2 a
       start 8% fast became 1% slow, and the next window gave a 32% low pulse at 900 MHz.
     - serious
     - REFW and FBW stay low through the first (aligned) window, so the detector does not pump
       there. The same rule holds in the behavioural stand-in and will hold in the model.
     - The ``seldiv`` schematic and the loop run at tt, which starts with the aligned window:
       VCTRL reads 0.7738 V as that window opens and 0.7732 V as the next one opens (loop bench,
       tt, schematic).
   * - S4
     - The power row judged the analog power alone, while the logic's 0.5 mW counts towards
       the 10 mW. A chip of 10.2 mW could pass with 9.7 mW analog.
     - moderate
     - ``loop.power_mw`` is the measured analog power plus the logic's power at typical from
       the flow's report. Where that report is missing, the bench does not print
       ``power_mw``, so the row fails as not measured. The analog part is printed as
       ``analog_power_mw``.
     - The loop bench. Row ``power`` stands in ``signoff/pending`` until the flow runs.

Review of the first transistor loop
-----------------------------------

The first loop on transistors (every analog block a first-cut schematic, ``lock_typical`` met at
45.7 ps) was read as a designer reads it at review, from its netlists, benches and a whole
sign-off run. R10 to R21 came from that reading and were folded into the plan. The cases marked
"new" were found by the benches written for these fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - At ss the top band reached 913 MHz only at the compliance edge and 794 MHz at
       mid-compliance (ring bench, ss, schematic), so N = 18 locked with 1.4% of tuning left.
     - serious
     - Core pMOS at L = 0.2, latch 1.2 times the feed-forward pair, band legs carrying mostly
       VCTRL current. At ss band 15 runs 1092.3 MHz at 0.9 V and 1232.9 MHz at the compliance
       edge, at ff band 0 runs 471.6 MHz at 0.9 V; least overlap 26.7%, least tuning either side
       of a 0.9 V lock point 11.5% (ring bench, tt, ss and ff, schematic).
     - Ring bench at every corner: ``f_top_mid_mhz``, ``f_bottom_mid_mhz``,
       ``tuning_up_min_pct``, ``tuning_down_min_pct``, ``band_step_min_pct``; rows
       ``range_low``, ``range_high``, ``band_overlap``.
   * - R11
     - The loop settled 40 to 46 ps off at the mux inputs with TRIM at zero, most of it between
       the mux inputs and the detector, which the trim cannot see.
     - serious
     - REFD comes through three stage copies wired like the ring's stages, so REFD and x3 have
       the same shape. ``seldiv`` senses both mux inputs with equal cells and gives REFW and FBW
       from those senses, with equal loads on both inputs.
     - Row ``static_error`` (detector-and-pump bench, mismatch samples) and ``static_mux_ps``
       of the loop's lock run. The row is not met under mismatch yet (``signoff/pending``).
   * - R12
     - SEL fell 552 to 555 ps after REF at tt and 155 ps after x3 had fallen at ss (loop), so the
       reference stretched the ring's half-period each reference period.
     - serious
     - The window ends from the ring's own nets (x3 straight into the end gate, the reference
       taken at ``refdrive``'s input); SEL falls 147 to 293 ps after the later edge.
     - ``seldiv`` bench ``end_margin_ps`` at every corner: 273.9, 133.7 and 276.6 ps at tt, ss
       and ff (schematic).
   * - R13
     - One fixed fast tap started band 7 about 7.4% fast at tt and band 1 16.7% fast at ff, with
       start errors up to 2.87 ns and pulses near 39% of the period.
     - serious
     - The preset is a 3-bit code, mid plus seven steps of VDD/52 towards fast, and the search
       steps it in binary until the count first reaches M + 2.
     - Preset voltages by code (detector-and-pump bench); the logic bench's start checks and
       worst start; row ``runt_start`` from the loop's start runs at N = 12 and 18.
   * - R14
     - Alpha from the settling was 0.13 at tt and 0.09 at ss against 0.174 and 0.128 predicted
       at mid-compliance.
     - serious
     - Alpha taken with kappa at the lock voltage and Icp where the pump sits; pump legs of
       11 + 0.75 band units at half the bias current (legs at L = 2), so alpha stays under 0.2
       on the raised ring.
     - ``alpha_predicted`` beside ``alpha_settling`` in the loop bench; row ``model_match``;
       row ``loop_bandwidth``.
   * - R15
     - The whole transistor loop took 2126 s of CPU at tt for 35 periods, did not settle at ss
       and did not finish at ff within 45 minutes.
     - serious
     - The loop runs split at every corner: a settling run with the ring and ``seldiv`` as
       fitted stand-ins, start runs on transistors at N = 18 and 12, and a lock run on
       transistors started in lock, side by side.
     - Rows ``lock``, ``runt_start`` and ``model_match`` at tt, ss and ff; CI's wall time.
   * - R16
     - The window's end was sensed through the ``d2s`` copies (240 to 390 ps), so at N = 18 and
       ss it could not end before x3 fell.
     - serious
     - No ``d2s`` copy in the end path; REFW and FBW come from the same senses.
     - ``seldiv`` bench ``end_margin_ps`` at N = 18 at every corner; ``window_overshoot_ps``
       in the spur of row ``ref_spur``.
   * - R17
     - Row ``model_match`` divided the largest gap by the start error, so a model 1.65 times
       too fast still passed.
     - serious
     - Each period's gap as a share of that period's error, or the gap in fitted decay per
       period, the larger.
     - Row ``model_match``; the test in which a model 25% off in alpha fails.
   * - R18
     - A lock run started where a stand-in settled inherits the stand-in's fit (0.23% between
       two benches of one ring, 46 ps in the first window).
     - serious
     - Stand-ins fitted on the core deck itself at the corner; the lock run starts from the
       lock VCTRL found on the transistor deck and prints its first error.
     - Row ``lock`` at every corner, with ``first_error_ps``.
   * - R19
     - With REF stuck high ``seldiv`` flags MISS once and opens no window after it, so two MISS
       in a row never come.
     - serious
     - LOS also rises after 1.5 DIV periods with no REF edge, or after one once a MISS has come.
       The plan's two whole periods flagged at 3.00 and 3.09 reference periods, over the
       limit (logic bench, model).
     - Logic-bench cases ``ref_stop_high`` (2.00 periods) and ``ref_stop_low`` (2.03); row
       ``los_flag``.
   * - R20
     - The mux's deselected reference input moved the ring's period by 3.6%, a spur near
       -16 dBc at the output.
     - serious
     - Tri-state mux inputs with their enable devices next to the output in both networks.
       The period moves 0.0020, 0.0012 and 0.0011% with the deselected input held high against
       low, and 0.024 to 0.062% with it toggling at 50 MHz (ring bench, tt, ss, ff).
     - Ring bench ``period_shift_pct`` at every corner; row ``ref_spur_loop``.
   * - R21
     - At ff the aligned window timed out 9.14 ns after it opened, before the reference arrived.
     - serious
     - The time-out ramps re-sized: the aligned window waits 12.20 ns at ff, 17.96 ns at tt and
       28.16 ns at ss; acquisition 3.61 to 6.82 ns; locked 0.42 to 0.62 ns.
     - ``seldiv`` bench ``timeout_aligned_ns``, ``timeout_acq_ns``, ``timeout_lock_ns`` at every
       corner.
   * - new
     - The detector's SIGN flop sampled before its arbiter had resolved, so SIGN flipped 6 to
       12 ps off the detector's zero.
     - serious
     - SIGN's clock waits ten inverters.
     - Detector-and-pump bench, SIGN threshold.
   * - new
     - The pump's bias line moved 21 mV with each pulse, so charge was not linear in the error.
     - serious
     - 2 pF MIM decoupling on IB and VBN inside ``cp``.
     - Detector-and-pump bench, charge against error.
   * - new
     - The duty corrector's integrator had about 2.5 uS, so a 1% current mismatch moved the duty
       2.2 points (47.55% in one sample at tt) and it did not settle in 400 ns.
     - serious
     - About 40 uS of integrator transconductance, long tails and mirror, wide divider.
     - Row ``duty`` on the corrector bench, 10 samples at every corner.
   * - new
     - INJ_EN falling inside a window gave a 13.4 ps runt; the trim loop cycled through the
       detector's 13 ps dead zone (17.3 to 18.8 ps); a stale MISS from HOLD raised a false LOS
       in ACQUIRE.
     - serious
     - Analog controls on the logic clock's falling edge; the trim's wait doubles at each
       reversal; MISS counts from three DIV periods after the loss detector is armed.
     - Logic-bench cases ``trim_ends_hold``, the lock cases and ``ref_stop_low``.
   * - new
     - The clock mux can power up on the reference side and stay there while the reference is
       parked (corrector bench, tt, one sample).
     - minor
     - None yet: it needs a reset from RSTB, a port of ``mdll_core``.
     - Listed in ``signoff/pending`` as ``clkmux_powerup``.
   * - new
     - A locked window leaves the ring's two halves skewed (x3 skew -45 to +55 ps at ff), so the
       ring runs 3.8% slower at the same VCTRL. At ff the second window then opens 600 ps late and
       the lock run alternates between aligned and locked windows; at tt it gives the
       window-to-window swing.
     - serious
     - A cross-coupled keeper on the mux's inner nodes (QN, QP), so both halves of the mux
       switch together whatever the P/N timing of x3 or the reference. In a window deck of the
       core (ring with every core load, VCTRL held) the period after a locked window moves by
       +0.01% at ff and +0.14% at tt, against +3.6% and +1.3% before.
     - Window deck at ff and tt (see the note on the ring's window skew). Whole loop bench at
       every corner: row ``ref_spur_loop`` met at -32.35, -30.25 and -35.19 dBc (tt, ss, ff),
       every lock window with 16 ring edges. Row ``lock`` met at tt (28.37 ps) but failing at ss
       (65.70 ps) and ff (60.61 ps): with TRIM at zero the lock runs settle -22.5, -58.5 and
       -45.6 ps from the mux's zero, against -5.9 and -6.4 ps at tt and ss before the keeper.
       Rows ``lock`` and ``model_match`` stay in ``signoff/pending``.
   * - new
     - The band search took a band 9.32% fast at N = 12 (-1704 ps first error), because the band
       nearest M at mid-compliance already counted that far past it.
     - serious
     - The search steps down to the slower band and searches its preset code, keeping the upper
       band at mid only if no code of the lower band reaches M + 2.
     - Logic-bench cases ``lock_n12`` and ``ramp_n12`` (2.19% fast at N = 12).
   * - new
     - Under the trim-DAC fault the model's drift case stopped instead of reporting, so the fault
       was not caught by its row.
     - minor
     - The model's pump holds VCTRL at the rails, the assertion is counted, and the drift is
       always printed.
     - Model bench at tt, -40 C with the patched pump: 36.37% against 5%; listed in
       ``signoff/pending`` as ``fault_trim_dac_held_out``, held out of CI for its nine reruns.
   * - new
     - The whole sign-off ran past CI's 120 minutes. Since the run before it, which took 72 minutes
       on a clean clone, the detector-and-pump bench had moved onto the real mux-input paths and
       the mux had gained its keeper. The loop bench's runs at the three corners are the last
       to end, and eight jobs shared the cores with them.
     - serious
     - Faster benches with the same figures: the loop bench's preset search runs two codes side by
       side from a predicted code; the model's pump tables come from band 0 and the one-bit bands;
       a model run at another temperature than its corner's own runs only the drift; the
       detector-and-pump bench finds its band by bisection; the duty bench starts each case near
       its settled VC and stops once it has settled. Every deck off the loop's lock chain runs at
       a lower priority.
     - Clean-clone runs of ``.ci/run`` with an empty HOME: 4114 s before the priorities were
       added, and 3697 s with them and with four faults in place of two, with the same loop, ring
       and model figures as the runs before (note on the sign-off's run time).
   * - new
     - The detector-and-pump bench printed no ``spur_dbc``, because the window's overshoot past
       x3's fall needs seldiv's own window, which the bench did not carry.
     - serious
     - Each sample runs seldiv's window at N = 18 with the ring 5% fast of lock, from an early
       reference edge through the aligned window and one acquisition window, on the sample's own
       netlist. The worst window's overshoot goes into the spur.
     - Row ``ref_spur``. Nominal runs (signoff sim, schematic) give end margins of 160.9, 121.8
       and 160.0 ps at tt, ss and ff, no overshoot, and ``spur_dbc`` of -31.53, -38.70 and
       -32.12 dBc. The run adds 42 to 52 s of CPU a sample.
   * - new
     - The model decayed about 25% faster than the transistors in the start run at N = 18
       (``model_error_pct`` 25.43 at tt and 29.62 at ff). It took VCTRL's capacitance as the
       pump's alone, ran the bare ring's tuning curves, and drew them straight from 0.65 V to
       40 mV below lock.
     - serious
     - The characterisation measures the six stages' load on VCTRL by band and voltage (1.2 to
       5 pF at tt), scales the curves by one run of the ring with the core's loads (0.9726 at
       tt), and adds curve points 80 and 120 mV below each lock voltage (note on the model's
       VCTRL node).
     - Row ``model_match``. The model's step response against the start runs of the clean-clone
       sign-off run of 0fb12b3 gives 12.40% at tt and 34.00% at ff, and none at ss, where the
       transistors' fitted decay is negative. The loop bench in the clean-clone sign-off run of
       47051b4 gives 12.39% and 34.17%. The row stays in ``signoff/pending``.

Review of the loop at every corner
----------------------------------

The loop with its logic, model and corner benches was read from one whole sign-off run on a clean
clone: the netlists, the lock and start runs' waveforms at tt, ss and ff, the detector-and-pump
bench's thirty mismatch samples and the logic. R22 to R26 came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R22
     - ``seldiv`` senses each mux input with one ``inv_1``, while in the running ring x3 swings 0
       to 1.41 V about 0.56 V and REFD 0 to 1.67 V about 0.82 V, so the detector's zero lies 56 to
       106 ps from the mux inputs' zero, and a trim that nulls SIGN moves the loop by that much.
     - serious
     - The lock run is now judged where the output carries the error: the replaced edge at the
       mux output against a line through the ring's own edges before it. The detector's offset
       from it is printed as ``detector_offset_ps``. A quarter-scale replica of the mux's input
       stage on each input was tried as the sense and taken back: its one-half tap stayed 28 to
       42 ps off the output, and REFW came about 250 ps after REFD, too late for the detector's
       flops (note on the mux-replica sense). Quarter-scale copies on both inputs, each read
       across its two halves by a comparator, with the detector's window held open for them, put
       the detector within -6.7, -6.3 and +3.9 ps of the output and the lock error at 22.8, 17.9
       and 17.5 ps, but cut ``ref_spur_loop`` to -29.16 dBc at ff and ``runt_start`` to 36.38%
       at ff and N = 12, so that cell was taken back too (note on the mux copies read across
       their halves). Built again with an arming latch on each sense, which ends the ff N = 12
       runt, and with the lock run started on the detector's own first error, it gave
       ``detector_offset_ps`` -5.6, -7.1 and +2.6 and ``lock_error_ps`` 20.56, 19.03 and 26.84,
       but ``ref_spur_loop`` -29.75 dBc at ff, and was taken back a third time.
     - Loop bench ``detector_offset_ps``: 41.5, 56.8 and 37.5 ps at tt, ss and ff with the
       single-ended senses (lock run, schematic, clean-clone sign-off run of 575b572). The armed
       copies are back as the senses, beside the trim search of R27, and ``detector_offset_ps``
       lies within 10 ps of the output at every corner (results table).
   * - R23
     - A part whose untrimmed offset lies past LDET's threshold never sees 32 quiet periods and
       ends in CAL_FAIL, and the parked trim leg moved the zero-charge point by +49 to +63 ps.
     - serious
     - The trim also runs in ACQUIRE once LDET and SIGN have held for 128 periods, and carries on
       into LOCKED. LDET's threshold is measured on each side in the block characterisation at
       the corner (71 ps with REF leading, 61 ps lagging at tt) and the model uses it. The parked
       leg is cut to 8 LSB, sized from the switching charge of the widened pump (-1.90 fC at
       tt), which leaves an untrimmed offset of +0.3, -25.0 to -18.5 and -11.2 to -9.9 ps at tt,
       ss and ff (model bench, signoff sim, schematic).
     - Logic-bench cases ``untrimmed_lead`` (+86 ps untrimmed, locked 19.7 us after reset,
       10.7 ps at TRIM -32) and ``untrimmed_lag`` (-76 ps, 11.2 ps at TRIM +31), model, tt
       parameters of the widened pump, whose LSB is about 2 ps, so the trim's ends are reached.
   * - R24
     - The lock run holds TRIM at zero and HOLD high, codes the logic leaves once LOCKED, and
       SIGN's own zero spreads from -47 to +55 ps under mismatch.
     - serious
     - The detector-and-pump bench's trim search now runs as the logic does since the trim also
       acts in ACQUIRE: it goes on past LDET's window, holds at an end code, and takes a lock
       point past the errors simulated on the charge line extended from the outermost ones, so
       every sample prints its untrimmed error, SIGN's threshold, its code and its static error.
       The loop bench now runs its lock decks at the code where SIGN's majority turns on the
       transistor core, with HOLD low (R27). Not built: SIGN's threshold found to 2 ps on the
       real path, and a chopped or sized SIGN path.
     - Detector-and-pump bench at tt, ten samples (signoff sim, schematic): SIGN's threshold lies
       at -47.0 to +54.9 ps, and three samples trim to an end code or to SIGN's far threshold,
       so ``static_error_ps`` is 7.03 to 65.56 ps with six over 15 ps. Listed in
       ``signoff/pending`` as ``sign_spread`` and ``pfdcp_real_path``; rows
       ``static_error`` and ``ref_spur`` stay pending.
   * - R25
     - With the stages' load on VCTRL, alpha over the searched bands was 0.058 to 0.083, under
       the 0.10 the plan sets, and the stand-in settling run did not settle.
     - serious
     - Every pump leg, switch and the replica widened by 2.2, the trim DAC's LSB scaled with them:
       alpha over the searched bands is 0.138 to 0.153 at tt, 0.110 to 0.133 at ss and 0.135 to
       0.155 at ff, and ``loop_bw_mhz`` 1.318, 1.132 and 1.562 MHz (model bench, signoff sim,
       schematic). The loop bench's ``alpha_predicted`` takes the stages' load. The stand-in
       settling run, whose ``seldiv`` delays were never fitted, is replaced by alpha on
       transistors from the decay of the N = 18 start run, beside the alpha predicted there
       (note on the stand-in alpha).
     - Rows ``loop_bandwidth`` and ``lock_time``; fault ``pump_base_doubled`` (2.513, 2.212 and
       2.487 MHz at tt, ss and ff, fault run of the clean-clone sign-off run of 575b572), back in
       CI. Loop bench ``alpha_start`` 0.1298 against ``alpha_predicted`` 0.1607 at N = 18, tt
       (signoff sim, schematic). The whole transistor run a corner is not built, and the
       settling run the specification allows is not run (``settling_run`` in ``signoff/pending``).
   * - R26
     - A whole clean-clone ``.ci/run`` took 94 minutes and 702 minutes of CPU, against the
       specification's 30-minute aim, and the time was neither recorded nor printed.
     - serious
     - ``.ci/run`` prints its wall time and the CPU of everything it started. A model run at
       another temperature than its corner's own, and the drift row's own run at the corner's
       temperature, characterise only what the drift bench reads, so the trim DAC fault's six
       reruns are all drift-only (note on the sign-off's run time).
     - The clean-clone run of a6b670c took 70.5 minutes and 478.0 minutes of CPU (rows 3354 s,
       faults 852 s), with KLU in every transient deck but the loop bench's and no LDET decks
       in drift-only characterisations, against 96.0 and 643.0 at 82fdd74; it stands in
       ``signoff/pending`` as ``ci_run_time``.

Review of the static-accuracy work
----------------------------------

The static-accuracy work and the steps ahead were read in the same way, from a clean-clone
sign-off run and hand runs of its decks. This table keeps the findings that the work so far has
closed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R27
     - The mux passes REFD 50, 42 and 92 ps faster than x3 (tt, ss, ff), so the output's zero is
       neither the detector's nor the mux inputs'. The armed mux copies put the detector at the
       output's zero but were judged with TRIM at 0 and HOLD high, where the pump's untrimmed
       offset stays on the output, and were taken back for ``ref_spur_loop`` at ff.
     - serious
     - The armed mux copies are ``seldiv``'s detector senses again (note on the mux copies read
       across their halves). The loop bench finds the TRIM code where SIGN's majority over 16
       periods turns, with lock decks at HOLD low started where each code settles: the two codes
       about the turn that the model's untrimmed offset and the trim DAC's current at each code
       predict, side by side. Rows ``lock``, ``lock_typical`` and ``ref_spur_loop`` are taken at
       the worse of the two codes the logic steps between, or at the last code run toward the
       turn where it lies past them (note on the loop's trim search; ``tests/test_loop_trim.py``).
     - Loop bench, lock run at the code the search reached, HOLD low, schematic, clean-clone
       sign-off run of 88f6c98: ``detector_offset_ps`` -6.0, -5.9 and -1.1 ps, ``lock_error_ps``
       13.70, 3.76 and 9.56 ps (rows ``lock`` and ``lock_typical`` met), ``spur_dbc`` -31.67,
       -37.20 and -27.98 dBc at tt, ss and ff, at TRIM -6, +11 and -5. The search stopped short
       of SIGN's turn at every corner: one code moved the detector by 1.63, 1.15 and 1.95 ps
       against the 2.06, 1.57 and 2.78 ps the DAC's current predicts, and the decks do not settle
       within their 20 periods. ``ref_spur_loop`` at ff and the search's reach stand in
       ``signoff/pending`` (``mdll:spec:ref_spur_loop``, ``trim_reach``).
   * - R28
     - The lock run's errors scatter from window to window by several ps with no step at all,
       and row ``lock`` takes the largest of ten windows, so the scatter sets it.
     - doubt
     - The lock run prints ``window_rms_ps``, the output's spread about its mean over the last ten
       windows (``tools/measure.py``, ``tests/test_measure.py``). At ff the spread was the
       solver's own: with a 25 ps largest step the trapezoid moved each ring edge by about
       0.8 ps, and the edges' position wandered by 10 ps rms from window to window; the loop
       bench's decks now take a 15 ps step, with KLU (note on the solver's step in the lock
       runs). The step response for the noise bench's transfer is not built yet.
     - Loop bench ``window_rms_ps``: 2.44, 0.75 and 1.53 ps at tt, ss and ff (lock run at the
       trimmed code, HOLD low, schematic, clean-clone sign-off run of 88f6c98), against 3.7, 1.7
       and 10.8 ps at a 25 ps step (run of 3f49891).
   * - R29
     - The three reference copies hung on the loop's VCTRL and kicked it by -7.2, -7.2 and -8.1 mV
       about 100 ps after every REFD edge (tt, ss, ff), which shortened the ring's period at REF's
       falling edge by 3.5 to 5.4 ps, in the middle of every reference period.
     - serious
     - The copies sit on their own node VCTRLR, fed from VCTRL through 20 kohm
       (``res_xhigh_po_0p35``) and held by a 4 pF MIM, about 100 ns with their gates, so the
       kick's charge settles locally (note on the reference copies' kick). The copies' delay
       carries about 1/(2N) of the loop's gain, so the pole costs no phase that matters.
     - Loop bench ``vctrl_kick_mv``, ``vctrl_ripple_mv`` and ``vctrl_kick_avg_mv`` (lock run).
       ``vctrl_kick_mv`` 0.158, 0.574 and 0.065 mV at tt, ss and
       ff, against 7.116, 6.821 and 8.168 mV before (clean-clone sign-off run of 61e1b37); at ss
       the figure is the ring's own ripple (``vctrl_ripple_mv`` 0.592 mV, ``vctrl_kick_avg_mv``
       0.010 mV), listed as ``vctrl_kick_ss`` (loop bench, lock run, schematic, clean-clone sign-off run of
       27a68b8).
   * - R30
     - The output tap multiplied the periodic error: x1's common mode at the crossing after the
       replaced edge rises from about 0.60 to 0.78 V, and ``d2s``, whose nMOS pair only just
       conducts there, moved CKO by 60.9 ps where x1 moved 13.7 ps. CLK_OUT's edges spread over
       58, 40 and 34 ps within a reference period (tt, ss, ff).
     - serious
     - The output tap is ``d2s_tap``: the pMOS pair alone at 120 uA, with its tail on its own
       filtered gate so that it does not kick the shared bias line. Over a 0.6 to 0.8 V step of
       common mode its rising edge moves by -3.2, +0.9 and -7.5 ps against -71, -73 and -65 ps
       for ``d2s`` (note on the output tap). The copies on the mux inputs stay ``d2s``.
     - Row ``ref_spur_loop``; loop bench ``spur_mux_dbc``, ``spur_x1_dbc`` and ``dj_pp_ps`` beside
       ``spur_dbc``. ``spur_dbc`` -39.05, -35.82 and -31.28 dBc at tt,
       ss and ff against ``spur_mux_dbc`` -31.41, -38.83 and -30.07 dBc, ``dj_pp_ps`` 30.6, 15.6
       and 52.1 ps (loop bench, lock run, schematic, clean-clone sign-off run of 27a68b8); before,
       ``spur_dbc`` was
       -30.20 and -33.45 dBc at tt and ss. At ss the corrector adds about 2.7 dB through a
       reference-rate step on its bias line (note on the duty corrector's bias line).
   * - R33
     - The loop bench read the logic's power from ``build/flow/power_typical.txt``, which nothing
       wrote, printed only a note when it was absent, and the flow times the slow and fast
       Liberty corners, not typical, so row ``power`` could never be measured.
     - serious
     - The loop bench synthesises ``thorn_logic`` against ``sky130_fd_sc_hd__tt_025C_1v80``
       (Yosys, ``read_slang``) and runs OpenSTA's ``report_power`` in its own run, with REF at
       50 MHz, DIV as locked at N = 16 and data inputs at an activity of 0.1 a period, and fails
       where either fails. ``power_mw`` adds that to the analog supply power of the lock run at
       tt (N = 16, 800 MHz, LOCKED codes with HOLD low, at the trimmed code, CLK_OUT into
       200 fF). The flow's post-route
       power at its two corners stands beside it in the README.
     - Row ``power`` (loop bench, tt): logic 0.989 mW (``tests/test_logic_power.py`` runs the
       same step on the RTL); the flow bench prints 1.810 and 2.610 mW post-route at the slow and
       fast corners (``make flow`` on 88e437f).
   * - new
     - The corrector bench's closed loop took at most 50 steps a period, 22 ps at 900 MHz against
       edges of about 30 ps, so X's undershoot as IN fell depended on where the steps landed. The
       duty stepped by about a point over 1 mV of VC and the loop hunted across the step (ff,
       mismatch sample 5, 900 MHz: VC between 538.1 and 543.1 mV, no duty figure; clean-clone
       sign-off run of 27a68b8).
     - serious
     - 100 steps a period in the closed loop; 11.1 and 5.6 ps steps settle the same case 1.5 mV
       apart (note on the corrector bench's time step).
     - Row ``duty``, corrector bench, ten samples at each corner: 48.355 to 50.965%, every
       sample settled (schematic, clean-clone sign-off run of 2d28ed8).
   * - new
     - The detector-and-pump bench simulated errors of up to 70 ps either way, and in one ff
       mismatch sample SIGN's threshold lay past -58 ps at the mux inputs, so that sample gave
       no static error and no spur (clean-clone sign-off run of 27a68b8).
     - moderate
     - Two more periods, at -140 and +140 ps, run last, so the periods before them read as they
       did.
     - Rows ``static_error`` and ``ref_spur``: every sample gives a figure, and that one SIGN's
       threshold at -92.98 ps, 129.58 ps and -18.66 dBc (schematic, clean-clone sign-off run of
       2d28ed8), both rows missed and listed.

Review of the trimmed loop
--------------------------

The loop with its trim search was read from the clean-clone sign-off run of 467607d and hand runs
of its trim decks. Five findings came out of it. R36 and R37 are worked here, and R35, R38 and R39
name the runs that are to cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R35
     - Rows ``static_error`` and ``ref_spur`` are figures of a detector the product no longer
       has. The detector-and-pump bench drives the detector through ``d2s`` copies and kit gates
       on a driven x3 that sits low for 1.5 ring periods before the compared edge, while
       ``seldiv`` takes REFW and FBW from the armed mux copies on a running ring.
     - serious
     - The armed copies become a cell of their own, placed by ``seldiv`` and by the bench, which
       clocks a chain of stage copies continuously with ``seldiv``'s own window logic and finds
       SIGN's threshold by bisection to 2 ps.
     - Not built yet (``pfdcp_real_path`` in ``signoff/pending``). To be covered by rows
       ``static_error`` and ``ref_spur`` on the armed copies, with the nominal threshold printed
       beside the loop bench's ``detector_offset_ps``.
   * - R36
     - The trim search judged codes on decks that had not settled. The copies' VCTRLR started at
       VCTRL's ``.ic`` while VCTRL runs 5 to 7 mV lower once released, and crept down through
       about 100 ns, so the detector's error moved 0.4 to 0.9 ps a window over the judged
       windows and SIGN's majority counted too many ones.
     - serious
     - Every lock deck starts VCTRLR and the corrector's slow nodes with VCTRL, code 0 where the
       first-error decks put the running VCTRL and the pair from code 0's end (time means over
       five reference periods). A majority counts only on a deck whose output error moves less
       than 0.25 ps a window over the 16 judged windows, and a code is accepted only where it
       and its neighbour, both settled, have majorities of opposite sense (note on the settled
       trim decks).
     - Loop bench ``judged_slope_ps``, ``sign_ones`` and ``trim_turn_found`` at every corner;
       ``tests/test_loop_trim.py`` with cores whose step is 0.7 of the DAC's prediction and cores
       still moving. Signoff sim and the clean-clone sign-off runs of af786fb and 1aebce2, the
       same figures, schematic: tt settled at code 0 (slope -0.04 ps a window)
       and at codes -4 and -5, ff settled at codes -3 and -4, ss still moving (0.56 to 0.73 ps
       a window) after a 37 to 40 ps step from the first window to the second. No settled pair
       of opposite sense was found, so ``trim_reach`` stays in ``signoff/pending``.
   * - R37
     - The sign-off had no room for the parts still to come: 95.9 minutes and 639.0 minutes of
       CPU without the drawn ring and the noise bench, with the loop's lock chain at ff setting
       the wall time.
     - serious
     - A ledger of CPU and wall time by bench and corner, with a share for the drawn ring and
       the noise bench (``tools/ledger.py`` and the note on the sign-off's run time). Each bench
       run prints its own CPU and wall time. Cuts measured one at a time, each with every figure
       it feeds the same: the loop bench's model characterised about the lock voltages of the
       start run's band alone, the model bench's drift-only runs cut to what the drift bench
       reads, the seldiv bench's count deck alone in the sign-off, and the model bench's LDET
       decks and model cases side by side. The model's parameters are committed with the digest
       of their inputs and characterised again only where those change (row
       ``model_params_current``), and the loop's trim search runs one round of two decks.
     - ``.ci/run`` prints the ledger and the run's CPU beside it. The clean-clone run of 1aebce2
       took 73.7 minutes and 558.3 minutes of CPU (note on the sign-off's run time, with the
       ledger by bench and corner). The CPU stays over 400 minutes, and the drawn ring and the
       noise bench would take the wall time over 75, so the run is listed as ``ci_run_time``.
   * - R38
     - Capacitance-only extraction reads 9 to 14% fast against RC on a sky130 gate, so a drawn
       ring that meets 972 MHz at ss on it runs 853 to 892 MHz with its routes' resistance.
     - serious
     - Extract the first drawn stage both ways at ss, set the top band on the RC figure, and
       check the ring and mux power at 800 MHz before the whole ring is drawn.
     - Not built yet (``layout_ring`` in ``signoff/pending``). To be covered by
       ``drawn_range_high`` and ``range_high`` on the extraction, with both ratios in a note.
   * - R39
     - ``seldiv``'s counter counts 16 where it should count 18 on the ring at its fastest at ss
       and on a driven 1.8 GHz clock at tt and ss, and a slower extracted ring moves N = 18 into
       bands where alpha nears its 0.10 floor.
     - serious
     - Mend the counter to count right at 1.1 times the fastest ring the search can leave, at
       every corner, before the top band is raised, and refit the pump's legs on the extracted
       ring's kappa.
     - Row ``seldiv_count`` (seldiv bench, ``count_slip``), listed as not built yet in
       ``signoff/pending``; alpha from the start run's decay on the extraction.

Found in the acquisition and the handovers
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - new
     - From CP_EN's rise the pump's dummy node swung 400 mV about VCTRL, so equal pulses gave
       charge 59 to 71% apart (ss).
     - serious
     - Legs always on, A2 four times stronger, a zero resistor in the replica loop.
     - ``make pump``, ``make acquire``, ``tests/test_pump_transient.py``.
   * - new
     - REF stopping, high or low, as a search's divider reset began left the divider held on the
       clock it stops: no LOS, or no HOLD and no relock.
     - serious
     - No divider reset as a search starts; LOS releases RESET's hold.
     - Logic bench ``ref_stop_search_start``, ``_1``, ``_2``, ``_low``, ``_low_1``, ``_low_2``,
       ``run_off_in_hold``.
   * - new
     - On extracted cells at ss, SEL fell after x3 and rose again; the mux held REF's level.
     - serious
     - REF's sense straight into a latched close; the detector's window held by REFW and FBW.
     - Row ``seldiv_close``; loop bench; ``make acquire``.
   * - new
     - On the kit's extracted cells the first ring pulse after a switch is 38.9% at 900 MHz (ss),
       11.82% at ss and -40 C.
     - moderate
     - The ring side's latch built from devices, three gate delays from A's fall, and its two
       flops without the tied-off reset.
     - Row ``runt_switch`` on the clock-mux bench, extracted cells.
   * - new
     - At 900 MHz a handover whose request met the ring side's flop edge cut the first pulse to
       37.83% (ss).
     - moderate
     - A second flop on the ring side.
     - Row ``runt_switch``, clock mux bench at 900 MHz.
