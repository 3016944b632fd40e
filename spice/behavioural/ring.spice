* Behavioural ring and mux: a phase accumulator in cycles with the mux's hold and early release.
* The bfreq line is a placeholder: the loop bench replaces it with a table of f(VCTRL) measured
* on the transistor core deck at its corner and band (INJ_EN low, the loop's time step).
.subckt ring REFP REFN SEL SELB VCTRL B0 B1 B2 B3 X1P X1N X3P X3N VDD VSS
+ f_mid=800e6 kappa=0.3 swing=0.8 cm=0.9

* frequency and phase
bfreq freq 0 v = max(f_mid * (1 - kappa * (v(VCTRL) - 0.9)), 1e6)
cphase phase 0 1
rphase phase 0 1e15

* SEL high: hold at the own edge while the reference is low, run ahead when it is early
bstep 0 phase i = u(time - 1e-15) * v(freq) * (1 - u(v(SEL) - v(VDD)/2) * u(v(REFN) - v(REFP)) * u(0.02 - (v(phase) - floor(v(phase)))))
+ + u(time - 1e-15) * 2e11 * u(v(SEL) - v(VDD)/2) * u(v(REFP) - v(REFN)) * u((v(phase) - floor(v(phase))) - 0.5)

* outputs: x3 rises at whole cycles, x1 a stage later
bx3p X3P VSS v = cm + swing / 2 * tanh(8 * sin(2 * pi * v(phase)))
bx3n X3N VSS v = cm - swing / 2 * tanh(8 * sin(2 * pi * v(phase)))
bx1p X1P VSS v = cm + swing / 2 * tanh(8 * sin(2 * pi * (v(phase) - 1 / 6)))
bx1n X1N VSS v = cm - swing / 2 * tanh(8 * sin(2 * pi * (v(phase) - 1 / 6)))
.ends ring
