# faults: the trim DAC fault on the pump's own test

## Failing case

The trim DAC fault (its bit gates take VDD in place of the pump's enable) was caught by row
`freerun_drift`, so the fault run repeated the model bench at -40 and 125 C of every corner. Those
are six drift-only characterisations of about 750 s of CPU each (model bench, tt at -40 C,
`signoff sim`), one after the other after the rows, for a fault that lives in one gate of the pump.

## Fix

`tests/test_pump.py` runs the pump and its bias on transistors at tt in one deck of operating
points, with VCTRL held at 0.9 V. With CP_EN high the end codes give the DAC's LSB (12.2 nA). With
CP_EN low they must move VCTRL's current by less than a quarter of an LSB. Without the fault they
move it by nothing that the operating point shows (4.5 pA at every code). With the fault, code +31
moves it by 371 nA, 30.4 LSB, and the test fails. It takes a few seconds.

The same deck holds the pump's band scaling, since the pump's legs follow the ring's gain as
11 + 0.75 band units. Band 15 gives 2.024 times band 0's current for UP and DN against 2.023 from
the legs. With the pump base fault (base legs at twice their size) it gives 1.513, and the test
fails. That fault still runs against row `loop_bandwidth` in the sign-off, because one circuit
fault must move a row of the model.
