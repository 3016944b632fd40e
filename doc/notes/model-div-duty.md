# model: DIV high for half of N instead of the divider's bit 3

The model's DIV was high for counts N/2 to N - 1, while the circuit's DIV is bit 3 of its ripple
counter. That counter counts to N - 2 and is held clear over the last edge, so DIV is high for
counts 8 to N - 2 (3 of 12 at N = 12, and 8 of 18 at N = 18, since count 16 clears bit 3). The
loss detector samples REF's edge count on both edges of DIV, so the flag's timing followed the
wrong duty.

The model now raises DIV for counts 8 to N - 2, never past 15. With REF stopped high the model
bench flags the loss 2.674 periods after the last REF edge (model bench, `los_periods`, tt
parameters in `model/params_tt.txt`, run with `--params`, not characterised in that run), under
the 3 periods allowed. The logic bench gives 2.500 periods stopped high and 1.959 stopped low at
N = 16 (cases `ref_stop_high` and `ref_stop_low`, same parameters).
