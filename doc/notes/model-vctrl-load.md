# The model's VCTRL node: the stages' load and the core's ring

## What was seen

The model decayed about 25% faster than the transistors in the start run at N = 18
(`model_error_pct` 25.43 at tt and 29.62 at ff, loop bench, clean-clone sign-off run of 0fb12b3).
Read window by window from that run's `start_n18` waveform at tt, the transistors moved VCTRL by
4.70 mV from one window's opening to the next at a 994 ps error, where the model moved it by
5.95 mV. The model also sat 35 mV higher on VCTRL than the transistors for the same error (0.856
against 0.821 V in the first window).

## Causes

Three things the model left out:

- VCTRL carries the gates of six stages (the ring's three and the reference path's three) besides
  the pump's MIM capacitor. With the ring running, their load is 1.2 to 5 pF, largest at low VCTRL
  and in the upper bands (3.07 pF at band 5 and 0.9 V, 4.68 pF at 0.65 V; characterisation at tt, schematic, run by hand). The model took
  only the pump's own 10.19 pF, so its steps were a quarter too large.
- The core's ring runs 2.7 to 3.0% slower than the bare ring of the characterisation at the same
  VCTRL, because seldiv senses x1 and x3 and the reference path drives the mux's other input
  (970 against 942 MHz at band 5, 0.83 V, and 0.971 to 0.976 over bands 5 to 15; hand decks of the bare ring and the loaded ring side by side, tt, schematic). So the model
  sat on the wrong part of every curve.
- The tuning curves were straight lines between 0.65 V and the point 40 mV below each lock
  voltage, where the start runs spend their windows. There the model's slope was 730 MHz/V
  against 825 MHz/V on transistors (band 5, tt; the model's curve from the characterisation
  against the loop bench's start run at N = 18 in the clean-clone sign-off run of 0fb12b3,
  schematic).

## Fixes

- Each grid run of the characterisation carries the reference path's stages on VCTRL and ends
  with a 20 mV ramp on VCTRL. The load is the source's extra current on the ramp, taken over whole
  ring periods so that the stages' switching currents cancel. The model adds this table, by band
  and VCTRL, to the pump's capacitor.
- One run of the ring with the core's loads (seldiv held in reset, the reference path on the
  mux) at band 7 and 0.9 V scales every curve (`ring_scale_core`, 0.9726 at tt, 0.9733 at ss,
  0.9704 at ff; characterisation by hand at each corner, schematic).
- The curves gain points 80 and 120 mV below each lock voltage.

With all three, the model's VCTRL in the first window is 0.8204 V against 0.8207 V on
transistors, and `model_error_pct` is 12.40% at tt and 34.00% at ff. At ss it is still not
measured, because the transistors' fitted decay is negative (-0.0163). These figures come from
the characterisation at each corner, run by hand, and the model's step response against the
transistor start runs of that sign-off run. At ff every window of the model lies within 8.1% of the transistors', but the
fitted decay is 0.073 against 0.111. The transistors' own steps alternate there (67, 52, 38,
60, 25 and 57 ps), so a fit over ten windows is loose. At ss the transistors take out a nearly
constant 30 to 40 ps a window, a share that rises from 0.045 to 0.088 as the error falls, and
the model's share rises only from 0.047 to 0.064.

The loop bench in the clean-clone sign-off run of 47051b4 gives the same picture: 12.39% at tt,
34.17% at ff, and no figure at ss.
