# seldiv: the window closed after x3 fell at ss on the kit's extracted cells

## Failing case

The kit's plain cell netlists (`sky130_fd_sc_hd.spice`) carry no junction areas and no wiring,
and at ss they run far faster than the cells: a `dfrtp_1` sets Q 282 ps after its clock there,
and 492 ps with the cell as Magic extracts it from the kit's layout (3 fF load, ss, 1.71 V,
125 C, hand deck). With the extracted cells, seldiv's close case (seldiv bench, ss, the ring at
900 MHz in the core's loads at N = 18, ACQ high, the reference placed so that x3 reaches the mux
100 ps before REFD and then 50 and 0 ps before and 50 and 100 ps after it, signoff sim) failed 3
of its 5 windows. In the first, with x3 99 ps ahead, SEL fell 585 ps after REFD and 68 ps after
x3 had fallen, rising again by 457 mV before it fell for good as the window flop's reset came
round. The mux held REF's high level past x3's fall, each such window put the next x3 later, and
the next placed spacings came out as +265 and -8603 ps. At tt and ff the window with REF 120 and
116 ps ahead closed 314 and 171 ps after x3 fell. The acquisition at N = 18 on the same cells
(acquire bench, ss, 36 periods), which the search starts about 680 ps fast, crosses this spacing
on its way in and stopped at its 14th window, which opened at 285.50 ns and opened again at
286.45 ns before it closed at 286.84 ns.

## Cause

The close by both edges ran through five gates on the reference's side: REFP's sense, two more
inverters (SPB, SPD), the nand4 BOTHB, the nand4 SELN and the inverter driving SEL, 660 ps from
REFP at ss on the extracted cells. The two inverters dated from before the detector had its own
delayed window end. BOTHB took x3 straight from X3P, whose high level is about 1.45 V at ss, so
its four-high stack fell slowly, and nothing held the end: when x3 fell before the window flop's
reset had come round (ENDX, RSTS, the flop, SQF: about 570 ps after the reference's edge was in),
BOTHB rose again with SQF still high and SELN was pulled back low.

A sooner close has a second effect, in the detector. Its window WINX fell a fixed chain of gates
after SEL, while REFW and FBW come from seldiv's mux replicas 300 to 530 ps after the mux inputs.
With the close about 100 ps sooner, at ff on the kit's plain netlists WINX fell only 44 to 74 ps
after FBW rose, before DN could set and SIGN sample the arbiter, so SIGN read no REF lead.

## Fix

- The reference's sense SPH goes straight into BOTHB, without SPB and SPD.
- BOTHB is a nand3 of S3H (x3 high, the full-swing sense on X3N), SPH and HRL = HL and RL, and
  HL and RL are held by the window flop's own Q, two inverters sooner than SQD. The four mux input
  nets each keep one inv_1 and one nand3_2 input (XBD0 to XBD3).
- A NAND latch (WEND, WENDB), set as BOTHB falls, drives NTD low through a nor3, so SELN stays
  high once the window has ended by both edges, whatever x3 does next, until SQD falls.
- The detector's window WINX is an `or4_1` of WIN, WIN eight inverters late (WD8), REFW and FBW,
  so it stays open while either sense is high: the later edge sets its flop, and SIGN samples the
  arbiter before the window's end clears them, however soon seldiv closes the window.

## Runs

Close case (seldiv bench, the kit's cells extracted from their layouts, schematic, signoff sim):
no window fails at any corner. SEL falls 401.5 to 459.4 ps after the later edge and 58.7 to
114.5 ps before x3 falls at ss, 280.9 to 341.5 ps after it and 67.6 to 218.8 ps before at tt,
and 206.5 to 269.6 ps after it and 119.5 to 275.7 ps before at ff, with at most 29 mV of rebound.

The acquisition on the extracted cells (acquire bench, ss, N = 18, band 9 and preset code 1, 36
periods, schematic, signoff sim) pulls in smoothly from -630.0 to -4.8 ps with 18 ring periods in
every window and no window out of place: the errors run -429.5, -214.4, -99.0, -45.7 and -16.4 ps
at periods 4, 10, 18, 25 and 32, the largest over the last 10 periods is 36.74 ps (row `lock`,
50 ps) and still falling 3.6 ps a window, the pull-in's decay gives alpha 0.1179 and 0.999 MHz
(row `loop_bandwidth`, 2 MHz), and the shortest pulse at the mux output is 46.30%.
At tt (band 5, preset code 2) the same bench pulls in from -669.1 to -2.9 ps, 23.07 ps over the
last 10 periods and 1.395 MHz, and at ff (band 3, preset code 1) from -781.1 to -11.1 ps, 30.43 ps
and 1.527 MHz.

The loop bench at tt and ss on this design (plain netlists, signoff sim, schematic): the lock run
reads 10.35 and 19.77 ps (row `lock`, 50 ps), `runt_start` 43.38 and 42.96%, power 7.94 mW at tt.
At ss `ref_spur_loop` now misses, -29.18 dBc against -30 dBc (-40.71 dBc before the mend, clean-
clone sign-off run of 208ebae): the trim decks ran codes 0, +21 and +22, none settled; +21 and +22 both
step down, so the turn lies just under the pair that the search predicted, and the row takes the
worse of codes 0 and +21 (before the mend the pair +18, +19 held the turn); code 0's decks end at -19.0 ps at the mux
output, and code +21 gives -39.95 dBc. At tt the spur is -31.52 dBc at code +5. `model_match` reads
37.81% at tt (20.84% before) and 12.70% at ss (9.36%): at tt the transistor start run's decay a
period slows from 0.86 to 0.92 over its 10 periods (-778.6 to -253.8 ps) while the model's stays near
0.84 (-157.8 ps at the 10th).
The model bench (signoff sim, schematic) reads its four rows met at tt, ss and ff, with
`loop_bandwidth` 1.680, 1.515 and 1.782 MHz.

The loop bench at ff (plain netlists, signoff sim, schematic, a working copy with this seldiv and
this detector): code 0 held the detector at -9.1 ps with WINX falling 773 ps after SEL, codes +4
and +5 gave SIGN majorities of 7 and 11 of 16, and the lock run read 8.70 ps (row `lock`), 43.53%
for `runt_start` and -27.22 dBc for `ref_spur_loop`; row `model_match` at ff read 43.84%, against
29.53% before the mend (clean-clone sign-off run of 208ebae). Where the model parts from the start
run is not traced yet.

## Attempts

- The same close with the detector's window from WIN and eight inverters and an or2, in place of
  the or4 (clean-clone sign-off run of 4918614, stopped once the loop bench had ended). The close
  case passed at every corner and the acquisition on the extracted cells settled (13.49 ps at ss,
  `make acquire`), but the lock run at ff on the plain netlists ended 95.54 ps off: code 0 left the
  detector at +63.7 ps, still moving 2.4 ps a window with SIGN high in none of the last 16
  windows, and codes +6 and +7 ended at +88.9 and +92.9 ps. From the saved waveforms of those
  decks, SEL fell 203 to 226 ps after x3 reached the mux, REFW rose 138 to 171 ps after SEL and
  FBW 37 to 95 ps after REFW, and WINX fell 44 to 74 ps after FBW, so DN never set. A hand run of
  the first-error deck at code 0 (ff, plain netlists, five windows, pump off, REF 65 to 88 ps
  ahead): with eight inverters and the or2 DN never set and SIGN stayed low; with the or4 DN set
  in every window, UP and DN ran 424 to 444 and 352 to 357 ps as the reset path ended them, and
  SIGN went high in all five.
- Hand runs of one window (ss, extracted cells) on the way to the close: SPD taken out, with a
  latch from an a21oi that never set in BOTHB's 300 ps low pulse (SEL 59 ps before x3's fall, SELN
  still dipped to 1.02 V); a nand3 with HRL while HL and RL still waited for SQD, and the NAND latch
  on the window flop's input to SELN through a nor2 (12 to 82 ps before x3's fall); a nand4 of X3P,
  SPH, HL and RL with that latch (16 to 47 ps); HL and RL on SQ (96 to 121 ps), but the nor2 on the
  flop's input opened the window 15 to 45 ps later, so the latch acts through NTD; a nand4_4 and an
  inv_12 for SELN and SEL, which opened 40 ps sooner but closed 50 ps later; BOTHB from X3P in
  place of S3H (38 ps with x3 57 ps late).

## Left open

- The window opens late at ss when the reference leads: SEL crosses half the supply 79.8 ps after
  REFD with REF 148.2 ps ahead (close case, ss), so the detector's REF sense is not armed for that
  edge (`seldiv_open_ss` in `signoff/pending`).
- In a window without a reference the detector's window still ends a chain of gates after SEL, so
  it pumps past the time-out (`pfd_window_ss`).
- `ref_spur_loop` at ss and `model_match` at tt and ff, above, are not mended.
- The acquisition's rows on the extracted cells run by hand (`make acquire`), not in the sign-off,
  whose run time has no room for the deck (`acquire_extracted`).
