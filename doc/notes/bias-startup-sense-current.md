# bias: start-up sense pull-up never turned off

The first start-up sensor pulled ST up through a pMOS (W=0.42, L=20) with its gate on VSS. It drew
544 nA for good, both while the core ran and in shutdown, where MES holds ST low against it
(testbench `conv_bias`, tt, bias schematic). Its gate now sits on IBN, so it is nearly off once the
core runs (34 nA at tt), and a series pMOS gated by ENB cuts it in shutdown (0.08 nA from the cell).

The same device at L=20 stopped the ss run before the first time step: the BSIM4 parameter check
found a negative Pclm in that length bin of the pfet_01v8 model. L=8 is used instead.
