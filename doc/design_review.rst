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
       (``loop.band``). Row ``band_overlap`` on the ring bench. The logic bench's ramp case is
       not built yet.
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
