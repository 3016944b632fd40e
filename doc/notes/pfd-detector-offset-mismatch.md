# pfd and cp: detector offset under mismatch larger than the trim's reach

Without mismatch the detector-and-pump bench leaves 4.3 to 4.6 ps of static error at tt and ss
and 12.9 ps at ff (schematic). With mismatch the detector's zero moves far from the mux's zero.

On tt sample 1 (detector-and-pump bench, schematic, final sizing) the two `d2s` copies differ by
19 ps and SIGN stays 0 up to +43 ps of error at the mux inputs, so the point the trim drives SIGN
to lies between +43 and +79 ps. The pump's charge at zero error is also +21 fC a period, about
150 ps of Icp, where the bench without mismatch gives about +6 fC. At TRIM = 0 the loop would
settle beyond +70 ps, outside the lock window, so the trim search never starts and the bench stops
with "the loop would lock outside the errors simulated". On tt sample 2 the error left after
trim is 13.4 ps.

Three parts add up. The `d2s` copies still differ by 6 to 19 ps between samples after the
resize in the note on d2s mismatch. The detector's flops and gates are minimum-size cells, and
their clock-to-output mismatch moves the arbiter's decision. The pump's switching charge, when the
legs' switches change over, depends on the switch and leg mismatch and is several times Icp times
the trim's LSB. What we have not done yet is size the `d2s` copies, the detector cells and the
pump switches from a mismatch budget of the ±10 ps the plan allows between the two zeros.
