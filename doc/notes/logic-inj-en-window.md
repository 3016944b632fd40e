# logic: INJ_EN dropped inside an open window

In the first run of the logic bench around the model, the case with TRIM at both ends failed a
model assertion as soon as the manual codes were written while locked: a 13.4 ps high pulse at
CLK_OUT, 1.1% of the 1251 ps period (logic bench, case `trim_ends_hold`, model with development
parameters). The write restarts SEARCH, and INJ_EN fell at that moment.

The logic's outputs changed on REF's rising edge, which is exactly when `seldiv` holds a window
open. The model's `seldiv` drops SEL at once when INJ_EN falls, so the mux switched from REF back
to x3 in the middle of a ring half-period and cut it short. The transistor `seldiv` was not run
for this, but any window cut short at the mux would give the same kind of pulse.

The analog controls (BAND, NSEL, TRIM, INJ_EN, ACQ, CP_EN, PRESET_EN, PRESET, HOLD and the divider
reset) now change on the logic clock's falling edge, half a reference period from any window. The
same case then ran with no assertion. BYPASS stays on the rising edge, because the clock mux makes
its own selection on falling edges (see the note on the bypass edge).
