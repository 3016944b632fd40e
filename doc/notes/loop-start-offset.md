# Loop: start offset from the preset code

The plan has the search step the preset code from mid until the DIV count over 128 reference
periods first reaches 130, so that the ring starts 1.6 to 5% fast of N f_ref. The start runs
find that code as the search would, from 26 ns free runs of the core deck at each code's preset
voltage (the pump alone gives the voltage; every step is VDD/52).

With the raised ring the bands are far apart at the bottom (363, 544, 691 and 813 MHz at 0.9 V
for bands 0 to 3, ring with its converters, tt, schematic), and two cases miss the 1.6 to 5%
window:

| corner | N | band | code | ring at the code | from N f_ref |
|---|---|---|---|---|---|
| tt | 12 | 1 | 4 | see the start run | the band runs 9.1% slow at mid (545.5 MHz) |
| ss | 16 | 5 | 0 | 853.3 MHz at 0.852 V | 6.7% fast |

At ss the mid preset sits at 0.852 V, since the pump's taps divide the supply, while the band is
chosen at 0.9 V. A band whose count at mid is already more than 5% over M therefore starts too
fast, and no code can make it slower. The cure is in the band plan and the search rather than in
the bench. Adjacent bands must be close enough that the band nearest M at mid lies within a few
per cent of N f_ref, and the band should be chosen at the pump's own mid tap, not at a fixed
0.9 V. The start runs print `start_fast_pct` and a note whenever the start lies outside the
window, so the case stays visible (loop bench, start runs, ss, schematic).
