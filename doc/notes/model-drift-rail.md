# Drift case with a trim DAC left on

With the trim DAC left sourcing into VCTRL in HOLD (the planted fault `trim_dac_not_parked`), the
model's drift case let VCTRL run past the pump's compliance without bound, and the model bench
raised on the drift bench's assertions instead of printing a drift. A fault that stops the bench
is no catch, since the row never fails on its figure.

The pump model now stops VCTRL at the rails (0 V and VDD), as the pump's devices would once they
leave saturation, so the ring runs at the end of its tuning curve. The compliance assertion still
fires and the bench prints the drift bench's assertions as `drift_assertion_failures`, but the
drift itself is always reported.

With the fault applied, the model bench at tt and -40 C gives `freerun_drift_pct = 36.37`
(N = 16, TRIM -32, REF stopped high) against the 5% allowed, with 6 compliance assertions (model
bench, tt, -40 C, cp with the fault). Without the fault, the same bench gives 0.4371% at -40 C and
0.4206% at 125 C (model bench, tt, schematic, before the rail clamp, which only acts outside 0 to
VDD).
