# logic: a MISS left over from HOLD raised LOS as ACQUIRE began

After REF came back and the search ran again, LOS rose in the first periods of ACQUIRE and sent
the logic back to HOLD, so the case never relocked within 30 us (logic bench, case `ref_stop_low`,
model with development parameters).

MISS is a level that `seldiv` updates only at the end of a window. No window opens in HOLD or
SEARCH, so the MISS of the last window before the loss was still high when ACQUIRE armed the
detector, and two DIV periods of it counted as two windows in a row with MISS.

Each search now starts with two periods of divider and window reset, which clears MISS, and the
MISS run counts only while the detector is armed. The reset waits until LOS has fallen, because
LOS is released on DIV. The case relocks again, 23.9 us after REF's return.

That reset was later taken out, because it could hold the divider with REF stopped; MISS now
counts only from three DIV periods after the arming (note on the divider reset).
