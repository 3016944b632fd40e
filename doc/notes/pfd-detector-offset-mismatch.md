# pfd and cp: detector offset under mismatch larger than the trim's reach

Without mismatch the detector-and-pump bench leaves 4.2 ps of static error at tt, 4.3 ps at ss
and 12.9 ps at ff (schematic). With mismatch the detector's zero moves far from the mux's zero.

On tt sample 1 (detector-and-pump bench, schematic) the two `d2s` copies differ by 32 ps and SIGN
stays 0 up to +39 ps of error at the mux inputs, so the point the trim drives SIGN to lies
between +39 and +59 ps. The pump's charge at zero error is also +24 fC a period, where the bench
without mismatch gives about +1.5 fC. At TRIM = 0 the loop would settle beyond +59 ps, at the
edge of the lock window, and the bench stops with "the loop would lock outside the errors
simulated". On tt sample 2 the copies differ by 22.9 ps and the error left after trim is 12.8 ps.

Three parts add up. The `d2s` copies differ by tens of ps between samples (see the note on d2s
mismatch). The detector's flops and gates are minimum-size cells, and their mismatch moves the
arbiter's decision. The pump's switching charge depends on the switch and leg mismatch and is
several times Icp times the trim's LSB. The `d2s` copies, the detector cells and the pump
switches still have to be sized from a mismatch budget of the ±10 ps the plan allows between the
two zeros.
