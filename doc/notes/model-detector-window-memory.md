# Model: the detector's charge carries the windows before it

## Failing case

Row `model_match` is missed at every corner, and at tt the model's start run decays at about 0.87 a
period where the transistor run decays at about 0.84. Part of the gap is the model's detector. Its
slope with REF lagging is 105.5 uA at tt, against 116 to 123 uA of pump current in the bands the
loop runs, and the start run sits wholly on that side.

## Cause

The characterisation reads the detector in one deck, with seven windows 20 ns apart in the order
+300, -300, +100, -100, +30, -30 and 0 ps. Each window's charge is VCTRL's step across it, less the
idle drift taken just before it. The pump does not settle within 20 ns after a pulse (as the note
on the detector-and-pump bench's period order found for its own deck), so each reading carries
part of the windows before it. The same errors give different slopes in another order or with
another spacing.

Hand runs of that deck (`detector_deck` of the block characterisation), with the corner headers,
cells, band and VCTRL of the loop bench's characterisation in the clean-clone sign-off run of
82fdd74, schematic, at tt:

| windows | slope, REF leads (uA) | slope, REF lags (uA) |
|---|---|---|
| as characterised, 20 ns apart | 114.7 | 105.5 |
| same order, 60 ns apart | 126.3 | 116.8 |
| each error twice, the second read | 119.9 | 98.4 |
| each error after a zero-error window | 111.6 | 102.6 |
| each error in a deck of its own after one zero-error window, chords from the zero-error deck (30 to 1000 ps) | 114 to 117 | 113 to 120 |

The zero-error windows of the interleaved deck read -3.8 to +0.3 fC, where they should all read
the same. The window after -100 ps reads +0.3 fC and the others near -3 fC, so one lagging
window's charge spills about 3.5 fC into the next. That is about 30 ps of error at the pump's
slope. Only the decks of one error each give a straight line on both sides, from 30 to 1000 ps.

With the slopes at 115 uA on both sides, the model's step response on the loop bench's own tt
parameters falls from -995.9 to -245.8 ps in ten periods, against -279.7 ps with the fitted
slopes and -189.7 ps on transistors. The gap that the row reads drops from 47.5% to 29.6%
(model step bench, the loop bench's tt parameters of that run with only the two slopes changed).
The rest is about the ring's gain, which the model takes 3 to 7% low (kappa 0.851 against 0.879
per V from the core deck at N = 18, tt).

## Fix

Not built yet. A reading that the loop sees is the charge a period once the windows before it
have had the same error, since the loop's error moves little from one period to the next. Running
each error in a short deck of its own gives that, at about twice the detector deck's CPU (some 15
minutes of CPU over a sign-off's fifteen characterisations). The pump's bias recovery itself is
the other way in, and it would also shrink the period-order effect on the detector-and-pump
bench.
