# cp: the dummy node swung after CP_EN rose, and the charge did not follow the error

## Failing case

The acquisition on transistors (acquire bench, `make acquire`, ss, N = 18, schematic) starts from
the band and preset code that the search picks on the core deck's own free runs (band 9, code 1)
and runs the logic's ACQUIRE sequence: INJ_EN, ACQ, CP_EN and HOLD rise on a falling edge of REF
and PRESET_EN falls two periods later. With the pump as it was, the error fell from -671 ps to
-96 ps in nine windows and then grew again to -115 ps over four windows before it went on
falling. The share of the error removed a window ran from -0.10 to 0.34 where the loop is planned
for one share, and VDUM, which amplifier A2 holds at VCTRL, lay up to 455 mV from it.

The pump alone shows it (pump bench, `make pump`, ss: band 9, code 1, 1.7 pF for the stages'
gates, a DN pulse 300 ps longer than UP in every window from CP_EN's rise). VDUM swung between
-190 and +410 mV about VCTRL with a period of about eight windows, and the charge of the same
pulse moved by 58.5% (40.1% off the line through the windows); with UP leading, by 70.5%.

## Cause

Three things together.

- The legs were switched off with the pump. CP_EN turning on about 18 units of legs pulled IB down
  by 40 mV and kicked VBN, and the bias took some 400 ns to come back, so the legs' currents moved
  through the first twenty windows.
- A2 could source or sink only about 10 uA, and the mismatch of the pMOS and nMOS legs during that
  recovery was larger, so VDUM ran away until the legs' own output resistance balanced them.
  Each pulse then moved the legs' switch node from VDUM's level to VCTRL's and shared its charge
  with VCTRL, a charge that does not shrink with the error.
- The replica loop (A1 and the one-unit replica sink, with a 1.4 pF Miller capacitor) had 14
  degrees of phase margin, because the replica's small transconductance put the Miller zero near
  the crossover. A step of VCTRL rang for 150 ns, and the nMOS legs with it.

## Fix

- The legs stay on whenever the bias is. CP_EN and LOS only steer them between VCTRL and the
  dummy node, so ACQUIRE's start moves no bias. The off steering switches see only their
  switch drop, so HOLD's leakage hardly moves (78.7 pA at ss with VCTRL at 0.9 V, as before).
- A2 is four times A1, with its output mirrors at 1:2, so it sinks or sources up to 80 uA and
  returns the charge that one half of the pump draws from VDUM during a pulse within a few ns.
- The Miller capacitor is 0.7 pF with 44 kohm in series, which puts the zero onto the pole at
  VBN: the replica loop crosses at 2 to 20 MHz with 78 degrees or more of margin over VCTRL 0.3
  to 1.4 V at tt, ss and ff (loop broken at A1's inputs, ac analysis). A first try with an
  `xhigh_po` resistor broke the model bench's DC sweeps, whose Newton steps overflowed that
  model's nonlinear body expression; `high_po` is linear.

With the legs on in HOLD, HOLD's leakage now differs from band to band. The block
characterisation sweeps it at TRIM 0 in band 0 and the one-bit bands and adds the legs up, as it
does for the idle leakage, and the trim's end codes add their band 0 difference to every band.

## Runs

Pump bench, after the fix (signoff sim, schematic):

| corner | charge off the line, DN / UP leading | VDUM from VCTRL, largest |
|---|---|---|
| tt | 0.07% / 0.72% | 5.0 mV |
| ss | 0.11% / 0.75% | 5.4 mV |
| ff | 0.62% / 0.39% | 4.3 mV |

The charge of the first two windows, with PRESET_EN still high, lies 3 to 4% under the rest,
which is the preset pulling VCTRL back, as the logic's sequence has it.

Acquisition, after the fix (acquire bench as it then was: 50 periods, schematic, the kit's plain
cell netlists, signoff sim of commit a36e8b8's cells; the ff run was stopped before it ended):

| figure | tt | ss |
|---|---|---|
| band, preset code | 5, 2 | 9, 1 |
| first error after the aligned window (ps) | -724.2 | -679.6 |
| share removed a window, least and most | 0.041, 0.188 | 0.089, 0.154 |
| alpha fitted to the pull-in | 0.1836 | 0.1216 |
| loop bandwidth from it (MHz) | 1.614 | 1.032 |
| largest error, last 10 periods (ps) | 16.12 | 8.17 |
| its slope over those periods (ps a window) | 0.525 | 0.965 |
| VDUM from VCTRL, largest (mV) | 4.88 | 8.00 |
| shortest pulse at the mux output (%) | 44.74 | 46.26 |

LDET does not stay low for 32 clocks in the 50 periods, so the logic holds ACQUIRE throughout.
CLK_OUT's shortest pulse (40.74% at ss) is the corrector's own start, since its VC starts at its
usual 0.57 V rather than where SEARCH leaves it and HOLD keeps that from ACQUIRE on. With the
kit's cells extracted from their layouts, seldiv's window closed after x3 had fallen at ss (note
on the window's close on extracted cells).
