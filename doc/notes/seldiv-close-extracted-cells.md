# seldiv: the window closed after x3 fell at ss on the kit's extracted cells

## Failing case

The kit's plain cell netlists (`sky130_fd_sc_hd.spice`) carry no junction areas and no wiring,
and at ss they run far faster than the cells: a `dfrtp_1` sets Q 282 ps after its clock there,
and 492 ps with the cell as Magic extracts it from the kit's layout (3 fF load, ss, 1.71 V,
125 C, hand deck). With the extracted cells, seldiv's close case (seldiv bench, ss, the ring at
900 MHz in the core's loads at N = 18, ACQ high, the reference placed so that x3 reaches the mux
100 ps before REFD and then 50 and 0 ps before and 50 and 100 ps after it) failed 4 of its 5
windows. In the first, with x3 99 ps ahead, SEL fell 579 ps after REFD and 61 ps after x3 had
fallen: it dipped to 0.75 V, rose again to 1.18 V and fell for good only as the window flop's
reset came round. The mux held REF's high level past x3's fall, each such window put the next x3
later, and the placed spacings came out as +261 and -7552 ps. The acquisition at N = 18 on the
same cells, which the search starts about 680 ps fast, crosses this spacing on its way in.

## Cause

The close by both edges ran through five gates on the reference's side: REFP's sense, two more
inverters (SPB, SPD), the nand4 BOTHB, the nand4 SELN and the inverter driving SEL, 660 ps from
REFP at ss on the extracted cells. The two inverters date from before the detector had its own
delayed window end. BOTHB took x3 straight from X3P, whose high level is about 1.45 V at ss, so
its four-high stack fell slowly, and nothing held the end: when x3 fell before the window flop's
reset had come round (ENDX, RSTS, the flop, SQF: about 570 ps after the reference's edge was in),
BOTHB rose again with SQF still high and SELN was pulled back low.

## Fix

- The reference's sense SPH goes straight into BOTHB, without SPB and SPD.
- BOTHB is a nand3 of S3H (x3 high, the full-swing sense on X3N), SPH and HRL = HL and RL, and
  HL and RL are held by the window flop's own Q, two inverters sooner than SQD. The four mux input
  nets each keep one inv_1 and one nand3_2 input (XBD0 to XBD3).
- A NAND latch (WEND, WENDB) is set as BOTHB falls and drives NTD low through a nor3, so SELN
  stays high once the window has ended by both edges, whatever x3 does next, until SQD falls.

- The detector's window (`pfd`, WINX) falls eight inverters and an or2 after SEL in place of
  six. With the close about 100 ps sooner, FBW came only 68 ps before WINX fell at ff on the kit's
  plain netlists, with x3 19 ps after REFD, and DN never rose; with eight it rises, 114 ps before
  WINX falls (hand runs, ff, plain cells). On the extracted cells six were enough at every corner
  (177 ps at ff, 313 at tt, x3 100 ps after REFD).

SEL's fall is now 401 to 458 ps after the later edge at ss and 58.0 to 115.3 ps before x3 falls,
with at most 30 mV of rebound, in all 5 windows (close case, extracted cells). At tt it falls 281
to 342 ps after the later edge and 67.6 to 218.8 ps before x3 falls, and at ff 208 to 273 ps
after it and 117.6 to 273.4 ps before x3 falls. The seldiv bench prints the case at every corner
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
changes nothing in windows that take both edges) now settles at every corner:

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

With the seldiv of before the fix the same run at ss stopped at its 14th window, which opened at
285.50 ns, rose again at 286.45 ns and closed at 286.84 ns (acquire bench, ss, extracted cells).
At ff the bandwidth from the pull-in lies over the 2 MHz of row `loop_bandwidth` (the row itself is
the model's); `signoff/pending` lists it as `acquire_bandwidth_ff`.

## Left open

At ss on the extracted cells the window opens late as well: SEL crosses half the supply 71 ps
before the earlier edge when x3 leads, 23 ps before it with REF 49 ps ahead, and 75 ps after
REFD with REF 146 ps ahead, when the detector's REF sense is not armed and it sees x3 alone.
`signoff/pending` lists it as `seldiv_open_ss`.
