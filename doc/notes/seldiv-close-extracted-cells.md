# seldiv: the window closed after x3 fell at ss on the kit's extracted cells

## Failing case

The kit's plain cell netlists (`sky130_fd_sc_hd.spice`) carry no junction areas and no wiring,
and at ss they run far faster than the cells: a `dfrtp_1` sets Q 282 ps after its clock there,
and 492 ps with the cell as Magic extracts it from the kit's layout (3 fF load, ss, 1.71 V,
125 C, hand deck). With the extracted cells, seldiv's close case (seldiv bench, ss, the ring at
900 MHz in the core's loads at N = 18, ACQ high, the reference placed so that x3 reaches the mux
100 ps before REFD and then 50 and 0 ps before and 50 and 100 ps after it, signoff sim) fails 3
of its 5 windows. In the first, with x3 99 ps ahead, SEL falls 585 ps after REFD and 68 ps after
x3 has fallen, rising again by 457 mV before it falls for good as the window flop's reset comes
round (a hand run with the inner nodes saved: it dips to 0.75 V and rises to 1.18 V). The mux
holds REF's high level past x3's fall, each such window puts the next x3 later, and the next
placed spacings come out as +265 and -8603 ps. The acquisition at N = 18 on the
same cells, which the search starts about 680 ps fast, crosses this spacing on its way in.

## Cause

The close by both edges ran through five gates on the reference's side: REFP's sense, two more
inverters (SPB, SPD), the nand4 BOTHB, the nand4 SELN and the inverter driving SEL, 660 ps from
REFP at ss on the extracted cells. The two inverters date from before the detector had its own
delayed window end. BOTHB took x3 straight from X3P, whose high level is about 1.45 V at ss, so
its four-high stack fell slowly, and nothing held the end: when x3 fell before the window flop's
reset had come round (ENDX, RSTS, the flop, SQF: about 570 ps after the reference's edge was in),
BOTHB rose again with SQF still high and SELN was pulled back low.

## Mend tried, not in the design

- The reference's sense SPH went straight into BOTHB, without SPB and SPD.
- BOTHB was a nand3 of S3H (x3 high, the full-swing sense on X3N), SPH and HRL = HL and RL, and
  HL and RL were held by the window flop's own Q, two inverters sooner than SQD. The four mux input
  nets each kept one inv_1 and one nand3_2 input (XBD0 to XBD3).
- A NAND latch (WEND, WENDB), set as BOTHB fell, drove NTD low through a nor3, so SELN
  stayed high once the window had ended by both edges, whatever x3 did next, until SQD fell.
- The detector's window (`pfd`, WINX) fell eight inverters and an or2 after SEL in place of
  six. With the close about 100 ps sooner, FBW came only 68 ps before WINX fell at ff on the kit's
  plain netlists, with x3 19 ps after REFD, and DN never rose; with eight it rose, 114 ps before
  WINX fell (hand runs, ff, plain cells). On the extracted cells six were enough at every corner
  (177 ps at ff, 313 at tt, x3 100 ps after REFD).

With these, SEL's fall was 401 to 458 ps after the later edge at ss and 58.0 to 115.3 ps before x3 falls,
with at most 30 mV of rebound, in all 5 windows (close case, extracted cells). At tt it fell 281
to 342 ps after the later edge and 67.6 to 218.8 ps before x3 fell, and at ff 208 to 273 ps
after it and 117.6 to 273.4 ps before x3 fell. The seldiv bench prints the case at every corner
and row `seldiv_close` counts the windows that fail.

Attempts on the way (hand runs of one window, ss, extracted cells): SPD taken out, with a latch
from an a21oi that never set in BOTHB's 300 ps low pulse (SEL 59 ps before x3's fall, SELN still
dipped to 1.02 V); a nand3 with HRL while HL and RL still waited for SQD, and the NAND latch on
the window flop's input to SELN through a nor2 (12 to 82 ps before x3's fall); a nand4 of X3P,
SPH, HL and RL with that latch (16 to 47 ps); HL and RL on SQ (96 to 121 ps), but the nor2 on
the flop's input opened the window 15 to 45 ps later, so the latch now acts through NTD; a nand4_4
and an inv_12 for SELN and SEL, which opened 40 ps sooner but closed 50 ps later; BOTHB from X3P
in place of S3H (38 ps with x3 57 ps late).

The acquisition on the same cells (acquire bench, N = 18, 36 periods, from the search's band and
preset code, schematic, `make acquire`, with the detector's window still six inverters long, which
changes nothing in windows that take both edges) settled at every corner with that mend:

| figure | tt | ss | ff |
|---|---|---|---|
| band, preset code | 5, 2 | 9, 1 | 3, 1 |
| first error after the aligned window (ps) | -670.3 | -630.1 | -784.7 |
| alpha fitted to the pull-in | 0.1821 | 0.1262 | 0.2296 |
| loop bandwidth from it (MHz) | 1.600 | 1.074 | 2.075 |
| largest error, last 10 periods (ps) | 21.28 | 13.49 | 39.26 |
| settled error, TRIM 0 (ps) | 16.7 | -0.8 | 37.3 |
| shortest pulse at the mux output (%) | 44.71 | 46.30 | 45.42 |
| ring periods in each window | 18 | 18 | 18 |

With the design's seldiv the same run at ss stops at its 14th window, which opens at
285.50 ns, opens again at 286.45 ns and closes at 286.84 ns (acquire bench, ss, extracted cells).
At ff the bandwidth from the pull-in lay over the 2 MHz of row `loop_bandwidth` (the row itself is
the model's).

The clean-clone sign-off run of 4918614, with that mend, was stopped once the loop bench had ended:
its lock run at ff, on the kit's plain netlists, ended 95.54 ps off against row `lock`'s 50 ps.
Code 0 left the detector at +63.7 ps and still moving 2.4 ps a window, with SIGN high in none of
the last 16 windows, and codes +6 and +7 ended at +88.9 and +92.9 ps, still moving (loop bench,
ff, schematic); tt and ss held (17.15 and 9.68 ps). The mend is therefore taken back: the design
keeps the close above, and `signoff/pending` carries row `seldiv_close` and the acquisition on
the extracted cells (`acquire_extracted`).

The lock decks of that run show why (loop bench, ff, plain netlists, codes 0, +6 and +7, the last
16 windows of each, read from their saved waveforms). SEL fell 203 to 226 ps after x3 reached the
mux, before the detector's gates had formed their edges: REFW rose 138 to 171 ps after SEL crossed
half the supply and FBW 37 to 95 ps after REFW, both on the falling SEL, and WINX fell only 44 to
74 ps after FBW rose. SIGN samples the arbiter ten inverters after DN rises, inside the span in
which both flops are set and the reset path has not yet cleared them. Here the window's end
cleared the flops about as soon as DN could set, and SIGN stayed low in every window, so the trim
read a REF lag it did not have and stepped the wrong way. A close timed from REFW and FBW would
come too late at ss on the extracted cells, where the mux replicas give them 300 to 530 ps after
the mux inputs and x3 falls 555 ps after its rise at 900 MHz. The window's end has to come late
enough after the replicas' last edge for DN to set and SIGN to sample, at every corner, while a
window without a reference still ends within its time-out. A fixed chain from SEL cannot do both
once the close comes sooner; a window end timed from the replicas' own edges is where to go next.

A hand run points that way (ff, plain netlists, the mend's cells from that run, the first-error
deck of the lock run at code 0 run on for five windows with the pump off, REF 65 to 88 ps ahead at
the detector). With WINX from WIN and the eight inverters, DN never set in any window: FBW came 47
to 55 ps before WINX fell, UP ran 171 to 189 ps alone, and SIGN stayed low. With REFW and FBW added
to WINX's gate (an `or4_1` of WIN, WD8, REFW and FBW), DN set in every window, UP and DN ran 424
to 444 and 352 to 357 ps as the reset path ended them, and SIGN went high in all five.

The mend's seldiv with that `or4_1` in the detector (signoff sim, schematic, not in the design):
the close case passed all its windows at tt, ss and ff (0 fails; SEL 67.6, 58.7 and 119.5 ps
before x3 fell at the worst, seldiv bench on the extracted cells), and the loop bench at ff on the
plain netlists settled again. Code 0 held the detector at -9.1 ps with WINX falling 773 ps after
SEL, codes +4 and +5 gave SIGN majorities of 7 and 11 of 16, and the lock run read 8.70 ps (row
`lock`), 43.53% for `runt_start` and -27.22 dBc for `ref_spur_loop`. Row `model_match` at ff fell
to 43.84% against 29.53% with the design's seldiv (clean-clone sign-off run of 208ebae); where the
model parts from the start run is not traced yet. The loop bench at tt and ss, the acquisition on the extracted cells, the model
bench and the time-out of a window without a reference have not been run with it.

## Left open

The close on the extracted cells (row `seldiv_close`): on the design's seldiv the close case fails
3 windows at ss, and 1 each at tt and ff, the window with REF 116 to 120 ps ahead, which closes
314 ps (tt) and 171 ps (ff) after x3 falls (seldiv bench, close case, signoff sim); the mend above
passed all 15. With the mend the window also opened late at ss when the reference led: SEL
crossed half the supply 75 ps after REFD with REF 146 ps ahead, and the detector's REF sense was
not armed.
