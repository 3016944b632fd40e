# Duty corrector: a reference-rate step on its bias line

With `d2s_tap` as the output tap, CLK_OUT's spur at ss still lies about 3 dB above the mux
output's (loop bench, lock run, ss, schematic, clean-clone sign-off run of 27a68b8: `spur_dbc` -35.82 dBc against
`spur_mux_dbc` -38.83 dBc). A hand run of the same lock deck at ss with every stage of the output
path saved gives the spur node by node over the last ten reference periods:

| Node | Spur (dBc) |
|---|---|
| mux output | -38.35 |
| x1 | -36.90 |
| CKO (`d2s_tap`) | -37.98 |
| CKD (corrector's output) | -35.32 |
| CLK_OUT | -35.25 |

The hand run was made outside the sign-off's folders, and whether it had the sign-off's ngspice
settings (`ngbehavior=hsa`) was not recorded; its mux-output figure lies 0.5 dB from the sign-off
run's. So the tap adds nothing and the corrector adds about 2.7 dB. Its bias line IBP carries a square
wave of about +-0.8 mV at the reference rate, high while REF is high, and the corrector's rising
delay is about 3.5 ps longer while REF is high. Which block puts the step on IBP (the beta
multiplier's pMOS diode line, shared by every cell) is not found yet.

Tried: the corrector's own bias gates behind 50 kohm (`res_xhigh_po_0p35`, L = 7 um) and a pMOS
gate capacitor (W = L = 8 um, about 0.57 pF), about 30 ns with the four gates. It made row `duty`
miss (47.94% at tt, 47.44% at ss, mismatch sample 6, duty bench, signoff sim, schematic). Why was
not traced; the cell's drains X and Y swing every cycle and can reach the filtered node through
the gate-drain capacitance of MA3 and MB2, which the shared line holds firm. Taken back. The spur at ss still
meets `ref_spur_loop` by 5.8 dB; the source on IBP is the next place to look.
