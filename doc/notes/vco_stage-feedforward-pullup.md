# vco_stage: feed-forward pull-up alone left the high level floating

With the feed-forward pMOS pair as the only pull-up and a cross-coupled nMOS pair for coupling,
the ring ran near 400 MHz with the high level of x1 stuck at 0.98 V, and at band 0 with VCTRL at
0.9 V or above it did not start (prototype deck before the schematic, tt, band 0 and 15). The
feed-forward device is switched off one or two delays before the primary nMOS turns on, so the
output floats high for that time, and the nMOS latch beat the starved pull-up at low tail current.
A cross-coupled pMOS pair fed from the same starved node (M9, M10) now holds the high side, and
its strength follows the tail current, so it can never overpower the primary pair. The ring then
ran at every band and VCTRL point.

The composite load of the reference cell, read as a minimum nMOS with its gate at VDD from each
output to the feed-forward net, was also tried. It is a few kilohms between nodes of different
stages at full swing, so it pulled every node to about 0.55 V and the ring did not start (same
prototype deck, band 0 and 15). The load is now built as a separate pMOS per side whose gate is fed
from the output through a long nMOS. The note "vco_stage: the composite load" gives the reasons
and its measured effect.
