# vco_stage: the first ring fell short of the range plan

## Failing case

The top band reached 913 MHz at ss only at the compliance edge, and ran 794 MHz with VCTRL at
0.9 V (ring bench, ss, schematic). The range plan asks for at least 1000 MHz at 0.9 V and
1050 MHz at the edge at ss, since the drawn ring will lose up to 15% to its wiring, and it keeps
the bottom band at 560 MHz or less at ff.

## Cause

The pMOS of the switching core (feed-forward pair, latch and composite load) were at L=0.3. At
ss and 125 C they set the top of the range whatever the tail gave them: in the top bands the
starved node PS sits close to VDD, so more leg current bought little speed.

## Attempts

A parameterized copy of the stage in a hand-run deck of the ring bench (ss, band 15, old mux)
showed it:

| change | band 15, 0.9 V | band 15, 0.35 V | band 0 at ff, 0.9 V |
|---|---|---|---|
| first ring | 805.5 MHz | 929.2 MHz | 546.9 MHz |
| legs 1.6 times wider | 900.2 MHz | 984.0 MHz | 550.4 MHz |
| legs 2.5 times wider | 962.7 MHz | 1019.8 MHz | 552.8 MHz |
| core pMOS at L=0.15, legs 2.5 times | 1407.2 MHz | 1528.3 MHz | 1110.8 MHz |
| core pMOS at L=0.2, legs 1.8 times, main tail 0.75 times | 1127.5 MHz | 1259.7 MHz | 490.8 MHz |

The last row, with the tri-state mux, went into the schematic. The ring bench then gave 1123.2 MHz
in band 15 at 0.9 V at ss, but only 7.76% of tuning below that lock point up to the pump's
compliance edge of 1.175 V (ring bench, ss, schematic), because the saturated top bands have a low
gain.

## What is built

The core pMOS are at L=0.2. The nMOS pair stays at L=0.3 and every tail and leg device at L=1,
since their flicker reaches the frequency directly. The latch is 1.2 times the feed-forward pair
(see "vco_stage: a weak latch let the ring run in a second mode"). The main tail is
W=4.95 fixed and W=5.55 VCTRL (lvt), and each leg unit is W=2.6 fixed and W=6.5 VCTRL, so most of
a leg's current follows VCTRL and the top bands keep their gain. The tables in "ring: bands,
gain and delays" give the result at every corner.
