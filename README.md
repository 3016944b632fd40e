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
                              +------- x3 (the ring's own edge, before the mux) ----------+
 REF_IN -> se2d -> refpre1 -> refpre2 -> refdrive -> REFD -> rmux -> m -> stage1 -> x1 -> stage2 -> x2 -> stage3 -+
             |                  RF2 (refdrive's input)         ^ SEL               |
             |                    |                            |                   +-> d2s_tap -> dcc -> clkmux -> outbuf -> CLK_OUT
             |                    +-----> seldiv <-- x1, x3, REFD (its own senses)                     ^
             |                              |  REFW, FBW -> pfd -> UP/DN -> cp -> VCTRL -> stages      |
             +-- REFS (CMOS copy) -> seldiv, clkmux (bypass), logic -----------------------------------+
 bias (beta multiplier, start-up) -> IB of se2d, d2s, d2s_tap, cp, dcc
 logic (rtl/, thorn_logic) -> BAND, NSEL, TRIM, INJ_EN, ACQ, CP_EN, PRESET_EN, PRESET, BYPASS, LOS, HOLD, RSTB
```

The reference reaches the mux through three copies of the ring's stage wired as the ring's stages
are. They settle between reference edges, so in the running ring REFD swings 0 to 1.67 V about
0.82 V while x3 swings 0 to 1.41 V about 0.56 V (loop bench, lock run, schematic). Because the two
swings differ, the mux passes REFD faster than x3, and a sense on the mux inputs does not see the
output's zero. `seldiv` therefore gives the detector REFW and FBW from a quarter-scale copy of the
mux's input stage on each input, read across its two halves by a self-biased comparator and armed
only once it shows its input low inside the window, so the detector settles at the mux output's
zero (note on the mux copies). Its window logic still ends each window from equal single-ended
senses. The loop bench judges the lock run by the error that the mux output carries (the replaced
edge against a line through the ring's own edges before it) and prints the detector's offset from
it as `detector_offset_ps`. The two `d2s` copies on the mux inputs drive nothing and stay as equal
loads.

The three reference copies sit on their own copy of VCTRL, behind 20 kohm and a 4 pF MIM (about
100 ns), because their supply devices kick their gate line at every REFD edge. On the loop's own
VCTRL that kick shortened the ring's period in the middle of every reference period. The output is
taken from x1 by `d2s_tap`, whose pMOS pair alone keeps its delay when x1's common mode jumps after
the replaced edge.

| cell | kind | what it does |
|---|---|---|
| `vco_stage` | xschem | feed-forward delay cell, composite load, VCTRL on pMOS, 4 band legs |
| `rmux` | xschem | tri-state 2:1 with its enable devices next to the output and a keeper tying its two halves, on the third stage's output |
| `se2d` | xschem | 50 MHz CMOS reference to a skew-matched differential pair, and REFS |
| `seldiv` | xschem | divide-by-N (N = 12 + NSEL), select window from the ring's own nets, its three time-outs, aligned start, MISS, DIV |
| `pfd` | xschem | tri-state detector with reset delay and window reset, SIGN and LDET flops |
| `cp` | xschem | replica-biased current-steering pump with legs by band, always on and steered into a buffered dummy node when idle, signed 6-bit trim DAC, 3-bit preset code, 10 pF MIM |
| `bias` | xschem | beta multiplier with start-up |
| `d2s` | xschem | mux-input tap to a rail-to-rail clock (two equal copies, as loads) |
| `d2s_tap` | xschem | output tap from x1: pMOS pair alone, so its delay does not follow x1's common mode |
| `dcc` | xschem | continuous duty-cycle corrector with HOLD |
| `clkmux` | xschem | glitch-free 2:1 to the reference bypass, two flops and a latch built from devices on the ring side, LOS releases a dead input |
| `outbuf` | xschem | tapered inverters into 200 fF |
| `ring` | SPICE | three stages and the mux (`spice/ring.spice`) |
| `mdll_core` | SPICE | every analog block wired as above, codes as inputs (`spice/mdll_core.spice`) |
| `thorn_logic` | SystemVerilog | sequencer, band and preset search, lock and loss detection, trim loop, registers (`rtl/`) |

## How the loop runs

At reset the logic waits 64 reference periods for the bias, then searches with the ring free
running and the pump's preset holding VCTRL. It picks the band whose DIV count over M = 128
reference periods at the mid preset is nearest M, so edge replacement never starts on a
harmonic, and then steps the preset code in binary until the count first reaches M + 2. The ring
therefore starts a little fast of its lock point. When INJ_EN rises, `seldiv` opens its first
window at the first ring falling edge while the reference is low and holds the ring there until
the reference rises. The detector is kept out of that aligned window, because the wait is not a
frequency error. From then on every Nth ring edge is replaced by the reference edge, and the pump
removes a share alpha of the error each reference period with no overshoot:
e[k+1] = (1 - alpha) e[k].

The loop's gain follows from the ring's gain, the pump current and the loop capacitor:
alpha = kappa Icp / (C f_ref), with kappa = |df/dVCTRL| / f taken at the lock voltage and Icp where
the pump sits. The ring's kappa is about 1.0 /V in bands 0 to 5 and falls to 0.49 /V in band 15
(ring bench, tt, schematic), so the pump's legs follow the band code as 11 + 0.75 band units. A
unit is one pMOS of W = 8.8, L = 2 on IB, about 8.3 uA at tt, and the replica loop matches the nMOS
sinks to it. C is the pump's 10 pF plus the six stages' gates on VCTRL (2.8 pF in band 4 at the
lock voltage, tt). Over the bands the search picks, alpha is 0.138 to 0.153 at tt, 0.110 to 0.133 at ss
and 0.135 to 0.155 at ff (model bench, schematic), inside the 0.10 to 0.20 the loop is planned for. The
sampled loop's bandwidth is -ln(1 - alpha) f_ref / 2 pi, which must stay under 2 MHz (alpha under
0.20).

The preset is a code. PRESET_EN with code 0 sets VDD/2, and each code up lowers VCTRL by VDD/52
(34.6 mV at 1.8 V), which speeds the ring up by 3.0 to 3.2% of its frequency at the kappa of the
first ring (detector-and-pump bench, tt, schematic).

The ring reaches 1092 MHz in its top band at mid-compliance and 1233 MHz at the compliance edge
at ss, and its bottom band runs 472 MHz at mid-compliance at ff (ring bench, schematic). The mux's
deselected reference input moves the ring's period by 0.002% or less (ring bench, every corner).
The ring and mux draw 2.52 mW at 800 MHz (ring bench, tt, schematic).

`seldiv` takes its timing from the ring's own nets. x1 opens the window, and the later of x3 and
the reference, taken at `refdrive`'s input one stage ahead of REFD, closes it; a latch holds the
end once both edges are in, so SEL falls once whatever x3 does next. With x3 and REFD placed
0 to 100 ps apart either way at the mux (99.6 ps before to 148.2 ps after as read), SEL falls 401.5 to 459.4 ps after the later edge and 58.7 to
114.5 ps before x3 falls at ss, 280.9 to 341.5 ps after it and 67.6 to 218.8 ps before x3 falls at
tt, and 206.5 to 269.6 ps after it and 119.5 to 275.7 ps before at ff (seldiv bench, close case,
N = 18, the ring at 900 MHz in the core's loads, ACQ high, schematic with the kit's cells
extracted from their layouts). At ss the window opens late when the reference leads: SEL crosses
half the supply 79.8 ps after REFD with REF 148 ps ahead, which `signoff/pending` lists as
`seldiv_open_ss`. The detector's window (`pfd`, WINX) stays open while REFW or FBW is high, so
the later edge sets its flop however soon the window closes. On the kit's plain netlists at ss
(seldiv bench with `SELDIV_WINDOWS=1`) SEL falls at most 296.4 ps after the later edge and at least 215.6 ps
before x3 falls, the acquisition time-out is 6.84 ns, the locked one 0.702 ns and the aligned
window's 28.15 ns; before the close's mend the acquisition time-out was 5.00 ns at tt and 3.61 ns
at ff, and the aligned window waited at least 12.2 ns for the reference.

The kit's plain cell netlists (`sky130_fd_sc_hd.spice`) carry no junction areas and no wiring,
and at ss they run far faster than the cells: a `dfrtp_1` sets Q 282 ps after its clock there
and 492 ps as Magic extracts it from the kit's layout (3 fF, ss, hand deck). The acquire bench and
seldiv's close case and the clock-mux bench take every kit cell as `benches/kit_cells.py`
extracts it with Magic at run time (`ext2spice`, every wiring capacitance, the kit's port order);
the other benches still take the plain netlists, which `signoff/pending` lists as
`kit_cells_plain`.

### Interface of `mdll_core`

| port | dir | meaning |
|---|---|---|
| REF_IN | in | 50 MHz reference, CMOS |
| CLK_OUT | out | N x 50 MHz to the sampler (200 fF) |
| BAND0..3 | in | ring band, 0 slowest |
| NSEL0..2 | in | N = 12 + NSEL (0 to 6) |
| TRIM0..5 | in | signed static-offset trim, TRIM5 the sign; a positive code slows the ring |
| INJ_EN | in | edge replacement on; its rising edge starts the aligned window |
| ACQ | in | long window time-out for acquisition (5.0 ns at tt, seldiv bench with `SELDIV_WINDOWS=1`) instead of the short locked one |
| CP_EN | in | pump and trim DAC on (off steers the legs and the DAC into the dummy node and keeps the code) |
| PRESET_EN | in | VCTRL preset on |
| PRESET0..2 | in | preset code: 0 is VDD/2, each code up lowers VCTRL by VDD/52 |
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

## The logic

The logic (`rtl/`, top `thorn_logic`) runs on the reference until the reference is lost, and on
DIV from then until a new search starts. It finds the band and the preset code by counting DIV
with the ring free, starts edge replacement from that code, and declares lock once LDET has
stayed low for 32 periods in a row. While locked it trims the static offset on SIGN, and it
starts that trim in ACQUIRE already when the offset alone keeps LDET high. When the
reference stops, LOS rises, the codes freeze and the logic clock moves to DIV. Once the
reference has been back and steady for 64 periods, the logic searches again and relocks.

The band is the one whose count at the mid preset comes nearest M. When that band already counts
past M + 4, the search takes the band below it and steps that band's preset code towards fast,
keeping the upper band at mid only if no code of the lower band reaches M + 2. At N = 12 the ring
then starts 3.23% fast (logic bench, model, tt parameters).

| state | code | INJ_EN | ACQ | CP_EN | PRESET_EN, PRESET | HOLD | leaves when |
|---|---|---|---|---|---|---|---|
| RESET/BIAS | 0 | 0 | 0 | 0 | on, mid | 0 | 64 REF periods after reset, with auto set |
| SEARCH | 1 | 0 | 0 | 0 | on, the code under trial | 0 | search done: ACQUIRE; no code reaches M + 2: CAL_FAIL; LOS: HOLD |
| ACQUIRE | 2 | 1 | 1 | 1 | searched code for 2 periods, then off; trim loop on once LDET and SIGN have held for 128 periods | 1 | LDET low 32 periods in a row: LOCKED; 5000 periods: CAL_FAIL; LOS: HOLD |
| LOCKED | 3 | 1 | 0 | 1 | off; trim loop on | 0 | LDET high in 16 of the last 32 periods: SEARCH; LOS: HOLD |
| HOLD | 4 | 0 | 0 | 0 | off, then mid after 500 DIV periods (10 us) | 1 | REF back for 64 edges within 1:4 to 4:1 of DIV: SEARCH |
| CAL_FAIL | 5 | 0 | 0 | 0 | on, mid | 0 | a register write, or reset |

A change of NSEL, of the manual bit, or (in manual mode) of the BAND or TRIM override restarts
SEARCH from any state but RESET/BIAS and HOLD. HOLD is also high whenever BYPASS is. The analog
controls change on the logic clock's falling edge, half a reference period away from the
windows, because INJ_EN falling inside a window gave a runt. BYPASS changes on REF's rising edge.

The divider and window are held in reset only in RESET/BIAS, from the logic clock, and LOS lets
them go at once, since the logic then runs on DIV, which the divider makes. No reset acts as a
search starts, so a reference that stops as a search starts, high or low, leaves DIV running, LOS
rises, and the logic moves to DIV and HOLD (logic bench, cases `ref_stop_search_start`, `_1`,
`_2`, `_low`, `_low_1` and `_low_2`); a write that clears RUN with the reference lost enters RESET
on DIV with the divider running (case `run_off_in_hold`).

The search counts DIV over M = 128 reference periods, after 16 periods of settling on each new
code, and takes 4 to 8 counts of about 3 us each. Note that a count of M + 2 only shows that the
ring runs at least (M + 1)/M fast, so the search can start the ring as little as 0.8% fast.

The trim loop moves TRIM one step against the majority of SIGN over 16 periods. The wait between
decisions doubles each time the steps change direction, up to 128 periods, because at a fixed 16
periods the loop cycled through the detector's dead zone. Once the steps have turned the first
time, TRIM stays within 4 codes of where they turned. During a supply or temperature ramp the
loop lags the drift with an error of one sign, and an unbounded trim integrated that lag and
added it to the lag of the other sign when the ramp turned (from -13 to +14 codes and 79 ps at
N = 18 on earlier parameters; bounded, 0 to +8 codes and 49.6 ps; logic bench, `ramp_n18`, tt
parameters).

A part whose untrimmed offset lies past LDET's threshold never sees 32 quiet periods, so it would
sit in ACQUIRE until CAL_FAIL. We therefore let the trim loop start in ACQUIRE once LDET has been
high with SIGN unchanged for 128 periods in a row. By then the pull-in is long over (it takes
about 40 periods at the searched bands' alpha), and what is left is a static error of one sign.
The trim walks the error inside LDET's threshold, LOCKED follows 32 periods later, and the trim
carries on across the change of state without restarting its count or its wait. For example, a
part that settles 15 ps past the threshold (+86 ps with REF leading) locks 29.5 us after reset
and trims to 15.8 ps at the trim's end code, -32, just over the 15 ps the bench asks (logic
bench, case `untrimmed_lead`, tt parameters, whose LSB is about 2 ps). The
5000-period CAL_FAIL still holds, so a loop that cannot reach its frequency at all still fails.

LOS is decided on DIV from a 5-bit Gray count of REF edges sampled on both edges of DIV. Armed in
ACQUIRE and LOCKED, it rises after two windows in a row with MISS, after 1.5 DIV periods with no
REF edge, or after one such period once a MISS has come. MISS counts from three DIV periods after
the arming: no window opens in SEARCH or HOLD, so until ACQUIRE's first window ends MISS still
shows the last window before them. In SEARCH a watchdog raises it after 16 quiet DIV periods.

| port | dir | domain | meaning |
|---|---|---|---|
| ref_clk | in | | REFS, the 50 MHz reference |
| div_clk | in | | DIV from `seldiv` |
| rst_n | in | async | reset, active low |
| miss | in | DIV | the last window ended with no REF edge |
| sign | in | pfd | retimed sign, 1 when REF led |
| ldet | in | pfd | 1 when the last window's error was past LDET's threshold (71 ps with REF leading, 61 ps lagging; tt, block characterisation) |
| addr[2:0], wdata[7:0], we | in | REF | register bus |
| rdata[7:0] | out | REF | read data, from addr |
| band, nsel, trim, inj_en, acq, cp_en, preset_en, preset, hold | out | logic clock, falling edge | analog codes and controls (trim two's complement, positive slows the ring) |
| seldiv_rst_n | out | logic clock, falling edge | divider and window reset: held in RESET/BIAS, released at once by LOS |
| bypass | out | REF, rising edge | CLK_OUT from the reference |
| los | out | DIV | loss of reference |
| locked, cal_fail | out | logic clock | status |

| addr | register | bits | reset | notes |
|---|---|---|---|---|
| 0 | NSEL | [2:0] | 4 | a write above 6 is refused and sets STATUS[6] |
| 1 | MODE | [0] auto, [1] bypass, [2] trim enable, [3] manual | 0x05 | manual takes BAND and TRIM from the overrides |
| 2 | BAND override | [3:0] | 8 | |
| 3 | TRIM override | [5:0] | 0 | |
| 4 | STATUS | [2:0] state, [3] LOCKED, [4] LOS, [5] CAL_FAIL, [6] NSEL refused | | read only; a write clears [6] |
| 5, 6, 7 | BAND, TRIM, PRESET in use | | | read only |

Every crossing between the two clocks is listed here and beside its logic in the RTL.

| signal | from, to | scheme | where |
|---|---|---|---|
| REF edge count | REF to DIV | 5-bit Gray, sampled on both DIV edges, each sample used half a period later | `thorn_ref_watch` |
| arm, HOLD, release | logic to DIV | two-flop synchronisers, each fed from a flop | `thorn_ref_watch` |
| LOS, REF steady | DIV to logic | two-flop synchronisers | `thorn_logic` |
| count gate | logic to DIV | two-flop synchroniser | `thorn_count` |
| count | DIV to logic | handshake: acknowledge by two-flop synchroniser, count held until the next gate | `thorn_count` |
| clock enables | both ways | two-flop synchronisers on falling edges; LOS clears the REF enable asynchronously | `thorn_clock_switch` |
| SIGN, LDET | pfd to logic | two-flop synchronisers | `thorn_logic` |
| MISS | DIV | none, it comes from `seldiv`'s counter as DIV does | `thorn_ref_watch` |

`make rtl` lints the logic with Verilator (`-Wall`) and synthesises it with Yosys (`read_slang`,
`synth -top thorn_logic`); it builds no latch.

### The logic as implemented

`make flow` takes `thorn_logic` through the stock OpenROAD flow on sky130hd (`flow/config.mk`,
`flow/constraint.sdc` and `flow/post_cts.tcl`, which reads the constraints again once the clock
tree is built and repairs timing). Timing and repair see the slow (`ss_100C_1v60`) and fast
(`ff_n40C_1v95`) Liberty corners in one session, with a 5% derate early and late and a 0.1 ns
hold margin. The flow runs on one thread, and detailed routing computes its own pin access, so
that its pass after an antenna repair reaches the pins of the diodes inserted. The bench `flow`
runs it inside the sign-off and reads its figures from the flow's own reports; it fails where a
report, a section or a number is missing. Each corner is then timed once more on its own, on the
routed logic with its extracted parasitics.

The constraints time REF at 50 MHz. DIV is timed with the ring 10% fast of N times REF at N = 12,
high for 3 of its 12 counts, because the logic sees DIV only from ACQUIRE on and in HOLD, where
the ring lies within the search's start window. The DIV side of the search's counter and the
watchdog, which also run while the search tries the fast bands, are held to DIV's period and low
phase with the ring at its fastest (1974 MHz, ring bench, ff). Each leg of the clock switch
carries a clock of its own, and the two are physically exclusive. Every crossing in the table
above has a 3 ns bound on its data path and no hold check.

| figure | value | run |
|---|---|---|
| cells after synthesis | 1619 | flow bench, synthesis |
| design area | 21135 um² at 50% utilisation | flow bench, routed |
| worst setup slack, slow / fast | 0.700 / 2.450 ns | flow bench, each corner alone, routed with extracted parasitics |
| worst hold slack, slow / fast | 0.290 / 0.100 ns; 0.090 ns with both corners in one session | same |
| DRC and antenna violations | 0 and 0 | flow bench, detailed route and its last antenna check |
| post-route power, slow / fast | 1.730 / 2.500 mW | flow's finish report, its default activity |
| logic power at typical, for row `power` | 0.989 mW | loop bench, `thorn_logic` synthesised against `sky130_fd_sc_hd__tt_025C_1v80`, no clock tree, OpenSTA |
| row `power` at tt | 7.940 mW (6.958 analog plus 0.982 logic) | loop bench `power_mw`, tt, lock run at the trimmed code with HOLD low, schematic, clean-clone sign-off run of 7c4adfd |
| CPU of the flow | 10.6 min, 10.6 min wall; 8.8 min, 8.9 min wall | one run of `make flow` on this machine; the flow bench in the clean-clone sign-off run of 7c4adfd |

These figures come from one run of `make flow` on commit a36e8b8 and `benches/flow.py --from-run`
on its output. Row `power` adds this synthesised figure to the analog supply power of the loop
bench's lock run at tt (N = 16, 800 MHz, CLK_OUT into 200 fF). The post-route power is higher than the synthesised figure because
it includes the clock tree and times DIV 10% fast of REF. The routed logic is drawn in
`doc/img/logic_layout.png` (routing metal only, made by `make flow-plot` with
`tools/flow_plot.py`).

![Routed logic, metal 1 to 5](doc/img/logic_layout.png)

## The model

The real-number model (`model/`, one SystemVerilog module a block, wired in `mdll_model`) stands
in for every analog block when the logic is simulated and for runs too long for transistors. The
ring is a half-period loop whose f(VCTRL, band) comes from ring runs at the corner, scaled by one
run of the ring under the core's loads (seldiv and the reference path), with factors for supply
and temperature. The detector and pump put a charge q0 + g(e - zone) on VCTRL each window, with
the pump's leakage and the trim DAC's current in HOLD. VCTRL's capacitance is the pump's capacitor
plus the gates of the six stages on VCTRL, a table by band and voltage (1.2 to 5 pF at tt; block characterisation, schematic). The model
asserts that VCTRL stays within the pump's compliance, the span about mid-supply where UP and DN
agree within 10% in every band (0.15 to 1.60 V at tt, 0.20 to 1.50 V at ss and 0.10 to 1.70 V at
ff, from a pump sweep of 0.05 to 1.85 V that must find both ends inside it), that no output pulse
is under 40% of the period, that the reference never comes more than 0.1 T ahead of x3's own edge,
that N is in range, and that VCTRL never goes above the point where a band's tuning table stops
falling. Past that point the ring speeds up again as VCTRL rises, so the loop's feedback would
reverse.

DIV follows the divider's bit 3, which is high for counts 8 to N - 2 (3 of 12 at N = 12, 8 of 18
at N = 18). LDET flags a window whose error is past its threshold, taken on each side from the
detector-and-pump deck at the corner: windows 10 ps apart from 40 to 90 ps, then 2 ps apart where
LDET turned. At tt this gives 71 ps with REF leading and 61 ps with REF lagging (model bench, signoff sim
at tt, schematic, widened pump).

Its parameters come from `benches/blocks.py` on the blocks' transistors at the corner, written as
a `name = value` file. Each is committed, written by `make params`: `model/params_CORNER.txt` from
the corner's whole run and `model/params_CORNER_drift_TEMP.txt` from the drift row's runs at -40
and 125 C, each with its first line naming the run and its second the sha256 of all that the
characterisation reads (the corner's header, the cells' netlist, the SPICE levels, the
characterisation's code, ngspice's version and whether the run is whole). A model run whose inputs
give the same digest reads the file in place of characterising again, since ngspice gives the same
parameters for the same inputs; any other runs the characterisation, and row
`model_params_current` counts the parameters in which the corner's whole run then differs from the
committed file. The loop bench reads `model/params_CORNER.txt` for its step response and for the
codes its trim search runs, and the logic bench, which has no corner, reads `model/params_tt.txt`.
For small errors the model follows e[k+1] = (1 - alpha)
e[k] with alpha = kappa g / (C f_ref).

## Results

The tables below are written by `tools/readme_tables.py` from the output of one whole
`signoff run signoff/mdll.toml` on a clean clone; the first is signoff's own table with each
row's bench added. Every figure is on the schematic or the model, at the corner named in
"Where". Rows that are not measured, or missed, stand in `signoff/pending` with their reason.

<!-- generated by tools/readme_tables.py: results -->
| Row | Bench | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| lowest frequency reached, lowest band, Vctrl within the pump's compliance | ring | at most 600 | 354.51 | MHz | ff | 258.9 | 354.51 | met on the schematic |
| highest frequency reached, highest band, Vctrl within the pump's compliance | ring | at least 900 | 1209.4 | MHz | ss | 1209.4 | 1917.8 | met on the schematic |
| overlap of each pair of adjacent bands, one value a pair | ring | at least 5 | 32.68 | % | ss | 32.68 | 100.29 | met on the schematic |
| integrated random jitter 10 kHz to 25 MHz at 800 MHz (estimate) | noise | at most 10 |  | ps |  |  |  | not measured |
| integrated random jitter, stretch (estimate) | noise | at most 7 |  | ps |  |  |  | not measured (stretch) |
| ring phase noise at 1 MHz, expression minus ISF estimate | noise | no limit |  | dB |  |  |  | not measured (stretch) |
| reference spur from the static error and ripple with the ring's gain | pfdcp | at most -30 |  | dBc |  |  |  | not measured |
| reference spur from the output's edge timing in the lock run (transistors) | loop | at most -30 | -25.89 | dBc | ff | -37.42 | -25.89 | missed on the schematic |
| static phase error after trim, magnitude | pfdcp | at most 15 |  | ps |  |  |  | not measured |
| output duty cycle after correction, into 200 fF | dcc | at least 48, at most 52 | 51.855 | % | ss sample 9 | 49.074 | 51.855 | met on the schematic |
| output duty cycle after correction, stretch | dcc | at least 49, at most 51 | 51.855 | % | ss sample 9 | 49.074 | 51.855 | missed on the schematic (stretch) |
| shortest output pulse as edge replacement starts, share of the output period | loop | at least 40 | 42.96 | % | ss | 42.96 | 43.53 | met on the schematic |
| shortest output pulse at reference loss and at the switch to bypass, share of the period | clkmux | at least 40 | 46.86 | % | tt | 46.86 | 47.86 | met on the schematic |
| ring periods miscounted in one window at N = 18 on a clock 1.1 times the corner's fastest ring | seldiv | at most 0 |  | periods |  |  |  | not measured |
| lock from reset, band search included, worst N (model) | model | at most 30 | 24.41 | us | ss | 24.33 | 24.41 | met on the schematic |
| reference periods from the last reference edge to the loss flag (model) | model | at most 3 | 2.667 | periods | tt | 2.664 | 2.667 | met on the schematic |
| free-running frequency drift over 10 us after loss of reference, magnitude (model) | model | at most 5 | 0.7665 | % | ff temp=125 | 0.4411 | 0.7665 | met on the schematic |
| frequency-tracking loop bandwidth, worst N and band (model) | model | at most 2 | 1.782 | MHz | ff | 1.515 | 1.782 | met on the schematic |
| largest phase error in the last 10 reference periods, typical corner (transistors) | loop | at most 50 | 10.94 | ps | tt | 10.94 | 10.94 | met on the schematic |
| largest phase error in the last 10 reference periods (transistors) | loop | at most 50 | 10.94 | ps | tt | 8.68 | 10.94 | met on the schematic |
| model against transistors on a step response: each period's gap as a share of that period's error, or the gap in decay per period, the larger | loop | at most 20 | 43.84 | % | ff | 12.7 | 43.84 | missed on the schematic |
| supply power locked at 800 MHz into 200 fF (transistors) | loop | at most 10 | 7.94 | mW | tt | 7.94 | 7.94 | met on the schematic |
| failed checks of the self-checking bench around the model | logic | at most 0 | 6 | checks | tt | 6 | 6 | missed |
| scenarios run by the logic bench, calibration failure among them | logic | at least 8 | 24 | cases | tt | 24 | 24 | met |
| outputs unknown after reset in Icarus | logic | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5% derate | flow | at least 0 | 0.7 | ns | tt | 0.7 | 0.7 | met |
| worst hold slack, slow and fast corners, 5% derate | flow | at least 0 | 0.09 | ns | tt | 0.09 | 0.09 | met |
| on-chip variation derate applied, early and late | flow | at least 5 | 5 | % | tt | 5 | 5 | met |
| detailed-route DRC violations | flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| antenna violations after repair | flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| windows with x3 and the reference 0 to 100 ps apart, either first, whose SEL does not fall once and before x3 falls, kit cells extracted | seldiv | at most 0 | 0 | windows | tt | 0 | 0 | met on the schematic |
| parameters in which the model bench's whole characterisation differs from the committed file the loop bench reads | model | at most 0 | 0 | parameters | tt | 0 | 0 | met on the schematic |
<!-- end of results -->

The table comes from the clean-clone sign-off run of 7c4adfd (schematic, empty HOME, this 8-core
machine), with seldiv's latched close, the detector's window held open by REFW and FBW, the
model's committed parameters and the loop's trim search from the model's untrimmed offset. Its
trim decks ran codes +3 and +4 at tt, between which SIGN's turn lies, so the rows take the worse;
+19 and +20 at ss and -1 and 0 at ff, both short of the turn, so the rows take the last code run
toward it (`trim_reach` in `signoff/pending`). Two of the 30 detector-and-pump samples (ff 9 and
10) hit the bench's 20-minute time-out while the three loop benches' chains held the cores, so
rows `static_error` and `ref_spur` read as not measured; the other 28 give 4.51 to 128.45 ps (4
within 15 ps) and -47.79 to -18.74 dBc (15 met). The time-out is now 45 minutes.

The loop bench at each corner (transistors, split runs):

<!-- generated by tools/readme_tables.py: loop -->
| figure | tt | ss | ff |
|---|---|---|---|
| band chosen at N = 12 | 2 | 3 | 1 |
| band chosen at N = 16 | 4 | 6 | 2 |
| band chosen at N = 18 | 5 | 8 | 2 |
| kappa at the lock voltage, N = 18 start run and N = 16 lock run (/V) | 0.860, 0.956 | 0.578, 0.688 | 1.107, 1.100 |
| pump current up, N = 18 start run and N = 16 lock run (uA) | 122.5, 116.4 | 158.7, 145.4 | 95.1, 95.0 |
| pump current down, N = 18 start run and N = 16 lock run (uA) | 123.1, 116.7 | 159.2, 145.0 | 94.5, 94.4 |
| loop capacitance, pump (pF) | 10.205, 10.206 | 11.397, 11.399 | 9.069, 9.069 |
| stages' load on VCTRL at the lock point, the same two runs (pF) | 1.305, 1.115 | 1.708, 1.419 | 1.222, 1.123 |
| alpha predicted, N = 18 start run and N = 16 lock run | 0.183, 0.197 | 0.140, 0.156 | 0.205, 0.205 |
| alpha from the N = 18 start run's decay | 0.183 | 0.117 | 0.222 |
| TRIM one step, predicted from the DAC and the pump (ps) | 2.06 | 1.57 | 2.78 |
| TRIM one step, measured across the trim decks (ps) | 2.40 | 1.49 | 4.92 |
| TRIM code of the lock run, where SIGN's majority turns | 4 | 20 | 0 |
| the other code the trim steps to | 3 | not printed | not printed |
| settled error at the mux output, TRIM at zero (ps) | not printed | not printed | -6.4 |
| largest error at the mux output, TRIM at zero (ps) | not printed | not printed | 8.7 |
| first error of the lock run (ps) | -4.4 | 3.8 | -18.5 |
| largest error at the mux output, last 10 periods of the lock run (ps) | 10.9 | 9.3 | 8.7 |
| the same at the other code the trim steps to (ps) | 8.6 | not printed | not printed |
| spread of the output's error about its mean, last 10 periods, rms (ps) | 1.1 | 1.6 | 2.1 |
| settled error at the mux output, trimmed (ps) | 9.0 | 7.0 | -6.4 |
| settled error at the mux inputs, trimmed (ps) | -44.8 | -37.5 | -113.0 |
| detector's zero less the mux output's (ps) | -7.8 | -6.5 | -2.1 |
| spur from the output's edges (dBc) | -30.9 | -37.4 | -25.9 |
| spur from the mux output's edges (dBc) | -32.8 | -40.6 | -29.3 |
| spur from x1's edges, the output tap's input (dBc) | -32.5 | -39.7 | -26.7 |
| output's peak-to-peak error against its own line within a reference period (ps) | 29.2 | 12.3 | 96.7 |
| VCTRL's largest excursion within 2 ns after REF falls (mV) | 0.183 | 0.656 | 0.085 |
| the same 5 ns later, the ring's own ripple (mV) | 0.187 | 0.677 | 0.069 |
| the same on VCTRL averaged over one ring period (mV) | 0.012 | 0.021 | 0.030 |
| shortest output pulse from the start runs (%) | 43.38 | 42.96 | 43.53 |
| model against transistors (%) | 37.8 | 12.7 | 43.8 |
| analog supply power, lock run (mW) | 6.96 | 6.47 | 7.55 |
| CPU of all runs of the bench (s) | 5223 | 4935 | 5945 |
<!-- end of loop -->

The model bench at each corner (model, parameters from the block runs of that corner, committed):

<!-- generated by tools/readme_tables.py: model -->
| figure | tt | ss | ff |
|---|---|---|---|
| alpha, least over band and N | 0.034 | 0.032 | 0.049 |
| alpha, greatest over band and N | 0.190 | 0.173 | 0.201 |
| alpha, least over the searched bands | 0.170 | 0.132 | 0.164 |
| alpha, greatest over the searched bands | 0.190 | 0.152 | 0.196 |
| loop bandwidth, worst (MHz) | 1.680 | 1.515 | 1.782 |
| lock from reset, worst N (us) | 24.35 | 24.41 | 24.33 |
| reference periods to the loss flag | 2.67 | 2.66 | 2.67 |
| free-running drift over 10 us (%) | 0.61 | 0.48 | 0.65 |
<!-- end of model -->

Wall time of each bench run in that sign-off run (eight jobs at a time):

<!-- generated by tools/readme_tables.py: runtime -->
| bench | run | wall time (s) |
|---|---|---|
| clkmux | ff | 349 |
| clkmux | ss | 293 |
| clkmux | tt | 278 |
| dcc | ff_sample_1 | 180 |
| dcc | ff_sample_10 | 194 |
| dcc | ff_sample_2 | 150 |
| dcc | ff_sample_3 | 153 |
| dcc | ff_sample_4 | 133 |
| dcc | ff_sample_5 | 165 |
| dcc | ff_sample_6 | 183 |
| dcc | ff_sample_7 | 215 |
| dcc | ff_sample_8 | 203 |
| dcc | ff_sample_9 | 234 |
| dcc | ss_sample_1 | 462 |
| dcc | ss_sample_10 | 196 |
| dcc | ss_sample_2 | 340 |
| dcc | ss_sample_3 | 309 |
| dcc | ss_sample_4 | 312 |
| dcc | ss_sample_5 | 212 |
| dcc | ss_sample_6 | 258 |
| dcc | ss_sample_7 | 219 |
| dcc | ss_sample_8 | 236 |
| dcc | ss_sample_9 | 182 |
| dcc | tt_sample_1 | 688 |
| dcc | tt_sample_10 | 494 |
| dcc | tt_sample_2 | 740 |
| dcc | tt_sample_3 | 749 |
| dcc | tt_sample_4 | 805 |
| dcc | tt_sample_5 | 617 |
| dcc | tt_sample_6 | 710 |
| dcc | tt_sample_7 | 627 |
| dcc | tt_sample_8 | 671 |
| dcc | tt_sample_9 | 601 |
| flow | tt | 532 |
| logic | tt | 62 |
| loop | ff | 2774 |
| loop | ss | 2527 |
| loop | tt | 2601 |
| model | ff | 64 |
| model | ff_temp_-40 | 51 |
| model | ff_temp_125 | 40 |
| model | ss | 76 |
| model | ss_temp_-40 | 41 |
| model | ss_temp_125 | 48 |
| model | tt | 48 |
| model | tt_temp_-40 | 33 |
| model | tt_temp_125 | 44 |
| pfdcp | ff_sample_1 | 328 |
| pfdcp | ff_sample_10 | 0 |
| pfdcp | ff_sample_2 | 320 |
| pfdcp | ff_sample_3 | 337 |
| pfdcp | ff_sample_4 | 350 |
| pfdcp | ff_sample_5 | 343 |
| pfdcp | ff_sample_6 | 338 |
| pfdcp | ff_sample_7 | 892 |
| pfdcp | ff_sample_8 | 915 |
| pfdcp | ff_sample_9 | 0 |
| pfdcp | ss_sample_1 | 360 |
| pfdcp | ss_sample_10 | 271 |
| pfdcp | ss_sample_2 | 371 |
| pfdcp | ss_sample_3 | 405 |
| pfdcp | ss_sample_4 | 402 |
| pfdcp | ss_sample_5 | 389 |
| pfdcp | ss_sample_6 | 389 |
| pfdcp | ss_sample_7 | 383 |
| pfdcp | ss_sample_8 | 378 |
| pfdcp | ss_sample_9 | 305 |
| pfdcp | tt_sample_1 | 271 |
| pfdcp | tt_sample_10 | 317 |
| pfdcp | tt_sample_2 | 249 |
| pfdcp | tt_sample_3 | 257 |
| pfdcp | tt_sample_4 | 259 |
| pfdcp | tt_sample_5 | 258 |
| pfdcp | tt_sample_6 | 306 |
| pfdcp | tt_sample_7 | 285 |
| pfdcp | tt_sample_8 | 313 |
| pfdcp | tt_sample_9 | 323 |
| ring | ff | 574 |
| ring | ss | 436 |
| ring | tt | 472 |
| seldiv | ff | 1073 |
| seldiv | ss | 941 |
| seldiv | tt | 939 |
<!-- end of runtime -->

![Tuning curves at tt](doc/img/tuning_tt.png)

![Lock transient at tt](doc/img/lock_tt.png)

Both plots are written by `tools/plots.py` from the ring and loop benches' CSV files of the
clean-clone sign-off run of 1aebce2 (`make plots`).

## How the loop is judged on transistors

The whole transistor loop from the preset code to a settled lock is too slow to run in CI (2126 s
of CPU at tt for 35 periods on one machine), so the loop bench runs it in pieces at every corner,
all on transistors. Two start runs, at N = 18 and N = 12, begin from the preset code the search
would choose and go through the aligned window into acquisition. They give `runt_start` and the
step response that `model_match` compares with the model, and the N = 18 run gives the loop's
alpha from the decay of its errors beside the alpha predicted from the ring's gain between the
search's free runs, the pump's current and VCTRL's capacitance there (0.130 against 0.161, loop
bench, tt, schematic, signoff sim). The lock run starts from the lock VCTRL refined on the core
deck, with the LOCKED codes and HOLD low as LOCKED leaves them, at the TRIM code where SIGN's
majority over 16 periods turns, as the logic's trim loop leaves it. Where TRIM 0 settles is the
model's untrimmed offset at the corner (a window's charge and a period of the pump's idle current
cancel, from `model/params_CORNER.txt`), so the bench runs the two codes between which that offset
and the trim DAC's current at each code put the turn, side by side, with SIGN's threshold taken at
the detector's zero; where the logic steps between two codes the rows take the worse of the two,
and where the turn lies past the codes run they take the last one toward it (note on the loop's
trim search). Each lock deck starts settled: from the first-error decks, moved to the VCTRL that
its code is predicted to settle at, with the reference copies' VCTRLR where VCTRL runs. A code's
SIGN majority is read only from windows whose output error moves less than 0.25 ps a window, and
a code is taken only where it and a neighbour run side by side have majorities of opposite sense. In the clean-clone run of
7c4adfd no such pair was run at any corner, and the decks still moved 0.44 to 0.95 ps a window
(`trim_reach` in `signoff/pending`, note on the settled trim decks). The lock run gives `lock`, `ref_spur_loop`
from the output's edges, the error at the mux inputs and the analog power. The runs go side by
side, at most five ngspice processes of one thread each, and each figure is printed under its
run's name.

The acquire bench runs the core at N = 18 from the band and preset code that the search picks on
the core deck's own free runs, through the logic's ACQUIRE sequence, with the kit's cells extracted
from their layouts (36 periods, schematic). At ss (band 9, preset code 1) it pulls in smoothly from
-630.0 to -4.8 ps with 18 ring periods in every window: the largest error over the last 10 periods
is 36.74 ps, still falling 3.6 ps a window, and the pull-in's decay (alpha 0.1179) gives 0.999 MHz
(signoff sim, acquire bench, ss); at tt it pulls in from -669.1 to -2.9 ps, with 23.07 ps over the
last 10 periods and 1.395 MHz, and at ff from -781.1 to -11.1 ps, with 30.43 ps and 1.527 MHz. No
row of the sign-off reads it, since its deck takes 3025 s of
CPU at ss; `make acquire` runs it at every corner (`acquire_extracted` in `signoff/pending`).

Every core deck runs the trapezoid with a largest step of 15 ps and KLU as the linear solver. At
25 ps the solver's own step choices moved each ring edge by about 0.8 ps at ff, and the output's
error wandered by 10.8 ps rms from window to window with no noise in the deck; at 15 ps the edges
scatter by 0.25 ps, and `window_rms_ps` is 2.44, 0.75 and 1.53 ps at tt, ss and ff (loop bench,
schematic, clean-clone sign-off run of 88f6c98; note on the solver's step in the lock runs). KLU
gave the same `lock_error_ps` and `window_rms_ps` at tt and ss as the 15 ps run without it (run of
27f0055), and 9.56 against 11.08 ps and 1.53 against 2.13 ps at ff, for about a third less CPU.

The settling run with a behavioural ring and `seldiv` fitted on the core deck, which the
specification allows in place of the whole run, is no longer run. Its stand-ins gave an alpha of
0.085, 1.335 and 0.330 against 0.169, 0.142 and 0.174 predicted at tt, ss and ff, and it cost
about as much CPU a period as the transistors. `signoff/pending` lists it as `settling_run`.

## Benches

| bench | what it runs | rows |
|---|---|---|
| `ring` | the ring and mux under their `d2s` loads, every band over the pump's compliance measured at the corner | `range_low`, `range_high`, `band_overlap` |
| `seldiv` | the divider counting the ring at its fastest and a driven 1.8 GHz clock; the close case, the ring at 900 MHz with the reference placed so that x3 and REFD come 0 to 100 ps apart either way, on the kit's extracted cells; with `SELDIV_WINDOWS=1` (by hand) also `seldiv` and `pfd` driven by the ring and the reference path, for the window's margins, time-outs and power | `seldiv_count` (no `count_slip` printed yet), `seldiv_close` |
| `pfdcp` | detector, pump and trim DAC through the mux-input paths, trim search, mismatch samples | `static_error`, `ref_spur` |
| `dcc` | `d2s_tap`, `dcc`, `clkmux` and `outbuf` into 200 fF from a stage copy, mismatch samples | `duty`, `duty_stretch` |
| `clkmux` | the clock mux and buffer through bypass switches and reference loss with the MDLL clock at 800 MHz (a stage copy) and 900 MHz (kit inverters), and the handover at 900 MHz with LOS placed by halving where the ring side's enable request meets its flop's edge, on the kit's extracted cells | `runt_switch` |
| `model` | the block characterisation, or the committed parameters where its inputs are unchanged, then the model with the logic | `lock_time`, `los_flag`, `freerun_drift`, `loop_bandwidth`, `model_params_current` |
| `loop` | the split transistor runs and the comparison with the model | `lock_typical`, `lock`, `runt_start`, `ref_spur_loop`, `model_match`, `power` |
| `logic` | the self-checking bench around the model, and the reset test in Icarus | `logic_bench`, `logic_cases`, `logic_reset` |
| `pump` | the pump and its bias from CP_EN's rise as ACQUIRE starts, equal pulses of either sign each window while VCTRL moves; `make pump`, by hand | none |
| `acquire` | the core at N = 18 from the band and preset code that the search picks on the core deck's own free runs, through the logic's ACQUIRE sequence for 36 periods, on the kit's extracted cells; `make acquire`, by hand | none |

Four planted faults (`tests/faults/`) are rerun by `signoff run` after the rows: the clock mux's
enable latch open in the wrong phase (row `runt_switch`), NSEL = 7 accepted by the registers
(`tests/test_registers.py`), the trim DAC left sourcing into VCTRL in HOLD, and the pump's base
legs at twice their size. The last moved row `loop_bandwidth` to 2.513, 2.212 and 2.487 MHz at
tt, ss and ff against 1.318, 1.132 and 1.562 MHz without it (model bench, schematic, fault run of
the clean-clone sign-off run of 575b572); the sign-off now aims it at the pump's own test, which
sees it in a few seconds, since the model's whole characterisation at every corner took about 70
minutes of CPU in the fault runs. The trim DAC fault moved row `freerun_drift` to 19.31 to
48.39% against 5% in that run, over six model runs at -40 and 125 C. It is now aimed at the pump's
own test on transistors (`tests/test_pump.py`, one deck of operating points at tt, a few
seconds), where the end codes move VCTRL's current by 30.4 LSB with CP_EN low against none
without the fault. The same test holds the pump's band scaling, band 15 at 2.02 times band 0's
current, which the doubled base legs cut to 1.51.

A whole sign-off on a clean clone took 73.7 minutes and 558.3 minutes of CPU on an 8-core machine
(`.ci/run` at 1aebce2, empty HOME: 3891 s for the rows and 502 s for the four faults, which `signoff`
starts after every row and runs side by side; the logic flow 5.0 minutes of CPU). The run of
af786fb took 76.2 and 559.4 minutes, the run of cc00653, with the whole seldiv bench in the
sign-off, was still in its faults after 126 minutes, and the run of 88f6c98 took 92.0 and 630.6
minutes. The run of 4a83bf0, with the same decks and the same figures, took 77.0 minutes and
593.1 minutes of CPU, the machine's spread from run to run. The clean-clone run of ad4e240 took 111.0
minutes and 767.2 minutes of CPU, on a host that ran the unchanged ring, detector-and-pump and
corrector benches 20 to 40% slower, and CI's own run of ae1dfcd 106.0 minutes; CI's own run of
9e4e2ed was stopped at its 120 minutes. The clean-clone run of 208ebae took 106.7 minutes and 802.8
minutes of CPU, and CI's own run of c15d85f and the commits after it was stopped at its 120
minutes. With the model's parameters committed and one round of trim decks, the clean-clone run
of 7c4adfd took 97.6 minutes and 661.9 minutes of CPU (the unchanged ring bench 24.6 minutes of
CPU against 21.6 in the run of 208ebae). So the wall time
is over the 75 minutes set for the whole run, before the drawn ring and the noise bench are
added, and the CPU is over the 400 minutes and the specification's 30-minute aim, so
`signoff/pending` records it as `ci_run_time`; the ledger in `doc/notes/signoff-run-time.md`
gives each bench's share.
`signoff` runs eight jobs at a time in the order of the
locked rows, and the loop bench at the three corners ends last among the long runs: its lock chain
(bands, preset search, free and first-error runs, then the two 20-period lock decks side by side)
keeps the normal priority, and
every other deck of every bench runs at nice 5. The wall time of each run is in the
table above; `doc/notes/signoff-run-time.md` says where the time went and what was cut.

The model bench runs its block decks on up to four ngspice processes at once. The ring runs and the
pump's bands are split into decks of their own, and the detector's run goes beside the runs about
the lock points. Each run starts from the same source settings as in a single deck, so every
parameter comes out the same as from the single decks (model bench, tt at 27, -40 and 125 C,
schematic), and the characterisation at tt and 27 C took 497 s of wall time in place of 1168 s.
LDET's decks run beside the detector's charge deck, the two sides side by side, and the model's
own cases (the step responses for alpha, the drift cases and the lock and loss cases with the
logic) run eight at a time; a whole run at tt then took 251 s of wall time against 538 s, with
every figure, the alpha table and the parameter file the same (model bench, tt, schematic,
signoff sim, each beside the two runs at -40 and 125 C). A
deck beside another one waits while the machine already runs an ngspice on every core, so in a
whole sign-off, where the eight bench runs fill the cores, the model bench mostly runs one deck at
a time and does not slow the loop bench. Where the committed parameter files are current, the
model bench runs no block deck and only the model's own cases.

## Running it

The project needs `signoff`, the project's sign-off command, on the PATH, with ngspice 45, xschem,
Icarus Verilog, Verilator, Yosys and the sky130A kit under `$PDK_ROOT`. Only a run that ends in
`SIGNOFF PASS` is signed off. Today the verdict is `SIGNOFF OPEN`, and `signoff/pending` lists
every row that is not met yet with its reason, and every part of the specification not built yet.

On a fresh machine, the main job (the closed loop at tt on transistors, printing its figures) is

    make sim

and the tests pass with

    make test

`make signoff` runs the whole sign-off, `make rtl` lints and synthesises the logic, `make plots`
remakes the PNGs in `doc/img/` from its runs, `make params` writes the model's committed parameter
files again (needed after any change to the cells, the SPICE levels, `benches/blocks.py` or
`tools/measure.py`, which their digest covers), and `bash .ci/run` is what CI runs. After a whole
sign-off run, `python3 tools/readme_tables.py build/signoff/mdll README.md` rewrites the tables
above. The block testbenches (`benches/*.sp`) are plain ngspice decks, run after `make netlist`
as `ngspice -b benches/NAME.sp`; their figures are quoted in the notes in `doc/notes/`.

Every bench runs through `tools/cpu_time.py`, which adds two lines to the end of its log: the CPU
of the bench and of every process it waited for (`cpu_s_run`) and its wall time (`wall_s_run`).
`python3 tools/ledger.py build/signoff/mdll` adds these up by bench and corner, with the faults'
reruns as rows of their own, and sets them against each bench's planned CPU and the run's bounds
(75 minutes of wall time, 400 minutes of CPU). `.ci/run` prints that table after the sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells and their symbols, edited in xschem |
| `spice/` | the levels above the leaves |
| `rtl/` | the logic, synthesisable SystemVerilog |
| `model/` | the real-number model, its small benches and its tt parameters |
| `tb/` | the logic bench and the reset test |
| `benches/` | the signoff benches and the block testbenches |
| `tools/` | measurement code used by the benches, the bench timer, the plot and README table generators, the run-time ledger |
| `tests/` | tests of the measurement code, benches and plots; their inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, design-failure notes, plots |
