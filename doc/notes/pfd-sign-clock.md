# pfd: SIGN flop clocked before the arbiter had settled

The first `pfd` clocked the SIGN flop two inverters after DN, straight off the arbiter that
decides which of UP and DN rose first. On the detector testbench at tt, SIGN read 0 for REF
leading by 20 ps and 40 ps and only turned to 1 at 80 ps, which would have let the trim loop
settle 40 to 80 ps away from zero.

The flop clock came before the arbiter output plus the flop setup time. The clock tap now has six
inverters, which is still well inside the 460 ps both-on time. The SIGN threshold then sat
between -20 and -10 ps, and between 0 and +10 ps once the internal UP and DN copies had equal
loads (sweep in 10 ps steps, tt, see the note on the lock window).
