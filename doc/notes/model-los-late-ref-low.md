# model: loss of reference flagged late with REF stopped low

With REF stopped low in LOCKED, LOS rises 3.09 reference periods after REF's last rising edge at
N = 18 and 3.087 at N = 12 (lock bench, tt, the logic around the model with the tt block
characterisation). With REF stopped high it rises after 2.50 periods at every N. The model bench
gives 3.091 at tt, 3.093 at -40 C and 3.088 at 125 C, always with REF stopped low.

This is how the time goes at N = 18 (T = 1.11 ns), from REF's last rising edge at 0 (same run):

| time | event |
|---|---|
| 19.4 ns | the next window opens |
| 20.4 ns | its locked time-out (T/4 + 100 ps after x3's own edge) ends it: first MISS |
| 39.8 ns | the aligned restart opens at its count |
| 51.8 ns | its 12 ns time-out ends it: second MISS |
| 61.9 ns | the logic has taken the second MISS on DIV through its synchroniser: LOS |

The aligned restart's time-out cannot be shortened, because after a single skipped edge REF may
come up to half a reference period and 2 ns late (the plan's finding R21). The loss must
therefore be decided earlier by the logic, for example from the first MISS together with its rule
of no REF edge over one and a half DIV periods, or from REF's edge count against DIV's at DIV's
next edge. That is the logic's part, and the row `los_flag` stays unmet until it is done.
