# model: N = 17 and 18 do not lock at ss

At ss the logic around the model locks N = 12 to 16 but not N = 17 or 18 within 100 us (model
bench, ss, 125 C, model run on the parameters of that corner's block runs). The block runs show
why. The pump's compliance at ss is 0.45 to 1.45 V (UP and DN within 10% in every band), and the
top band runs 900 MHz only at 0.438 V, below it. N = 17 has a lock point in band 15 at 0.708 V,
where alpha is 0.076 from the step response, but the logic did not reach LOCKED within 100 us
there. That case has not been traced further.

The cause is the ring's range at ss, the plan's finding R10: the first ring reaches 913 MHz in
band 15 only at the compliance edge. The fix is the raised ring the plan asks for (at ss the top
band at least 1000 MHz at mid-compliance). Until it is in, the model bench prints no
`lock_time_us` at ss, and it leaves N = 18 out of `alpha_max` and `loop_bw_mhz` with a note,
because no band holds a lock point for it inside the compliance.
