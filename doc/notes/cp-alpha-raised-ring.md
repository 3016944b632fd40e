# Pump gain on the raised ring

The pump's legs were sized as 12 + 0.75 band units against the first ring's kappa (0.44 to 0.88 /V
at tt). The raised ring runs about 1.0 /V in bands 0 to 5 and reaches 1.15 /V at ff (ring bench,
schematic). With the legs as they were, the model bench at tt gave alpha 0.21 to 0.34 in the
bands the search picks and a loop bandwidth of 3.47 MHz, over the 2 MHz limit (model bench, tt,
model). The transistor start run at N = 18 agreed, removing 24 to 31% of the error a window
(loop bench, tt, start run, schematic).

The pMOS legs and the replica device now sit at L = 2 against the bias diode's L = 1, which halves
every leg's current. The replica loop brings the nMOS legs along, and the legs keep their
headroom because their overdrive is unchanged. The band steps keep their ratio, so the pump still
follows 1/kappa across the bands.

The first run after the change showed a second effect. The trim DAC carries a fixed leg of 16 LSB
that centres the pump's own switching charge, and the DAC had kept its full current. With the
pump halved, that leg alone pushed 273 nA into VCTRL with TRIM at zero (model bench, tt, block
runs), so the model's loop settled 78.6 ps off. That is over LDET's 60 ps, so ACQUIRE never ended
and the trim loop, which runs only in LOCKED, never started. The DAC's reference device now runs
at L = 6, which halves every bit and the fixed leg with the pump, and the LSB stays near 3 ps of
error.

At ff the model still put the widest loop at alpha 0.223 and 2.004 MHz (model bench, ff, model),
just over the limit, so the base leg went from 12 to 11 units on both the pMOS and the nMOS side.
