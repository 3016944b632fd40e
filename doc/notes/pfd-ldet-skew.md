# pfd: lock window lopsided by unequal loads on the internal UP and DN copies

In the first `pfd` the internal DN copy drove one inverter more than the internal UP copy (the
SIGN clock tap). On the detector testbench at tt, LDET switched at +45 ps with REF leading but
only at -85 ps with FB leading, so the lock window was off center by about 20 ps.

A matching inverter load was added on the UP copy. The same sweep then switches LDET between 60
and 70 ps on both sides, and it centred the SIGN threshold as well.
