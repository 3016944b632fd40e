* Behavioural converters, bias and output path: ideal comparators and buffers with no delay.
.subckt se2d IN IB OUTP OUTN REFS VDD VSS
bp OUTP VSS v = v(VDD) * u(v(IN) - v(VDD)/2)
bn OUTN VSS v = v(VDD) * (1 - u(v(IN) - v(VDD)/2))
bs REFS VSS v = v(VDD) * u(v(IN) - v(VDD)/2)
.ends se2d

.subckt d2s INP INN IB OUT VDD VSS
bo OUT VSS v = v(VDD) / 2 * (1 + tanh(40 * (v(INP) - v(INN))))
.ends d2s

.subckt bias ENB IBN IBP VDD VSS
bp IBP VSS v = v(VDD) - 0.95
bn IBN VSS v = 0.75
.ends bias

.subckt dcc IN IB HOLD OUT VDD VSS
bo OUT VSS v = v(VDD) / 2 * (1 + tanh(20 * (v(IN) - v(VDD)/2)))
.ends dcc

.subckt clkmux A B SEL LOS OUT VDD VSS
bo OUT VSS v = u(v(SEL) - v(VDD)/2) * v(B) + (1 - u(v(SEL) - v(VDD)/2)) * v(A)
.ends clkmux

.subckt outbuf IN OUT VDD VSS
bo OUT VSS v = v(VDD) / 2 * (1 + tanh(20 * (v(IN) - v(VDD)/2)))
.ends outbuf

* the reference driver's stage: a limiting differential buffer with the ring's levels
.subckt vco_stage INP INN FFP FFN OUTP OUTN VCTRL B0 B1 B2 B3 VDD VSS
bp OUTP VSS v = 0.9 + 0.4 * tanh(20 * (v(INP) - v(INN)))
bn OUTN VSS v = 0.9 - 0.4 * tanh(20 * (v(INP) - v(INN)))
.ends vco_stage
