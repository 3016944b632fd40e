# Band search past 5% fast

At N = 12 the band nearest M at the mid preset (band 2) already ran 9.32% fast, so the search
took it with preset code 0 and the ring started 9.32% fast with a -1704 ps first error (logic
bench, model, tt parameters). The search only ever stepped the preset towards fast, so it had no
way back from a band that starts too fast.

The search now takes the band below when the nearer band above counts past M + 4 at mid (3.9%
fast at most from a count within one), and searches the preset there. It keeps the band above at
mid for the case where no code of the lower band reaches M + 2. At N = 12 it now picks band 1 and
starts 2.19% fast (logic bench, model, tt parameters). The bench's search check accepts the band
below the nearest one where the nearest counts past M + 3.
