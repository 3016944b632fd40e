# pfdcp bench: a period's charge depends on the period before it

The paths run simulates the error points back to back, one 6 ns period each, in rising order
from -70 to +70 ps. The pump has not returned to its idle current when the next period starts,
so what a period measures depends on the error of the period before it. Both the charge and
SIGN move, by far more than the bench's resolution.

This showed up in an attempt to place the error points as the run went (the coarse points first,
then halving SIGN's bracket and filling in about it), to simulate fewer periods. The table
compares the same points in the two orders (pfdcp paths deck, tt mismatch sample 1, schematic,
same band and lock voltage). The charge is the simulated part of the period only.

| error | before it, rising order | charge | before it, placed order | charge |
|---|---|---|---|---|
| -70 ps | warm-up | 4.650 fC | warm-up | 4.650 fC |
| -35 ps | -70 ps | 2.698 fC | -70 ps | 2.698 fC |
| -4 ps | -8 ps | 1.320 fC | +4 ps | 1.742 fC |
| 0 ps | -4 ps | 1.189 fC | -35 ps | 0.642 fC |
| +4 ps | 0 ps | 1.102 fC | +8 ps | 1.152 fC |
| +8 ps | +4 ps | 0.979 fC | +16 ps | 0.788 fC |
| +16 ps | +12 ps | 0.640 fC | +70 ps | 0.123 fC |
| +35 ps | +26 ps | -0.393 fC | 0 ps | -1.226 fC |
| +70 ps | +35 ps | -2.486 fC | +35 ps | -3.098 fC |

The pump's current at the start of the 0 ps period was 145 nA after -4 ps and 132 nA after
-35 ps. A jump of 35 to 55 ps between periods moves the charge by about 0.5 fC, which is 9 ps
at the bench's 0.058 fC/ps. The +70 ps row follows +35 ps in both orders and still moves by
0.6 fC, so the memory reaches back more than one period. SIGN at +4 ps (19.2 ps at the mux
inputs) read 0 in rising order and 1 after +8 ps. The mux-input errors themselves agreed within
0.2 ps.

So the order of the error points is part of the bench, and its figures hold only for the
rising order with the present spacing. A bench that simulates fewer points, or places them
while it runs, gives other figures unless each point is preceded by a period at or near its
own error, and those extra periods take back about what the placement saves. The bench
therefore keeps its fixed rising set. It now finds the lock band by bisection over the bands
(every band is faster than the one below it), takes the untrimmed idle current from the
transient's first point, and ends the transient just after the last charge span. These three
changes leave every printed figure as it was at tt, ss and ff and in tt mismatch samples 1
and 2 (schematic).
