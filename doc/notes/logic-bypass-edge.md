# logic: BYPASS on REF's falling edge

With every control retimed to the logic clock's falling edge, the bypass case failed the model's
pulse check on the way back from bypass: a 626.5 ps low pulse judged against the 20 ns reference
period (logic bench, case `bypass`, model with development parameters).

BYPASS then fell on the same REF edge on which the clock mux lets the reference go, so the mux
released REF at once and took the ring half a ring period later. The pulse was a normal half
period of the ring at 800 MHz, but the model judged it against the period that was selected at the
edge before. In the circuit the same timing makes BYPASS change while the mux's falling-edge flops
sample it.

BYPASS now comes straight from its register flop, which changes on REF's rising edge, half a
period away from the mux's selection. The case passes with no assertion. The model's pulse check
would still judge a pulse across a switch against the old clock's period, which is listed for the
model.
