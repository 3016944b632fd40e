# Reference copies: kick on VCTRL at every REFD edge

The three copies of the ring's stage that carry the reference to the mux (`xrefpre1`, `xrefpre2`,
`xrefdrive`) hung on the loop's VCTRL. Each stage's supply node PS dips when the stage switches,
and the gate-drain capacitance of the VCTRL devices (XMV, XMV0 to XMV3) pulls VCTRL with it. The
ring's own stages do the same at every ring edge, evenly through the period, but the copies switch
only at the reference's two edges. VCTRL was kicked by -7.2, -7.2 and -8.1 mV about 100 ps after
every REFD edge (tt, ss, ff), which shortened the ring's period at REF's falling edge by 3.5 to
5.4 ps, a step in the middle of every reference period.

The copies now sit on their own node VCTRLR, fed from VCTRL through 20 kohm
(`res_xhigh_po_0p35`, L = 2.8 um) and held by a 4 pF MIM (45 x 45 um) to VSS. With the copies'
own gates (about 1 pF) the time constant is about 100 ns, a pole near 1.6 MHz. That is close to
the loop's bandwidth (1.29 to 1.73 MHz, model bench, clean-clone sign-off run of 2d28ed8), but the copies carry only a small share of
the loop's gain: a VCTRL step moves REFD by half a ring period's change once, while the ring
carries the change over all N periods, so the copies' path is about 1/(2N) of the loop and its lag
does not matter. Well below the loop's bandwidth REFD's delay follows the ring's as before. The
kick's charge now settles on VCTRLR, which moves by a few mV, and it reaches the loop's 10 pF only
as the small area of that pulse through 20 kohm. No DC current flows, so VCTRLR sits at VCTRL. The
same two devices go into every bench deck that builds the reference path (`pfdcp`, `seldiv`,
`blocks.py`).

The lock run prints `vctrl_kick_mv`, VCTRL's largest excursion within 2 ns after REF's falling
edge over the last ten reference periods. It includes the ring's own ripple on VCTRL.

| Corner | `vctrl_kick_mv` | `vctrl_ripple_mv` | `vctrl_kick_avg_mv` | before: `vctrl_kick_mv` (avg) |
|---|---|---|---|---|
| tt | 0.158 | 0.191 | 0.013 | 7.116 (3.08) |
| ss | 0.574 | 0.592 | 0.010 | 6.821 (2.84) |
| ff | 0.065 | 0.093 | 0.024 | 8.168 (4.39) |

Loop bench, lock run, schematic, clean-clone sign-off run of 27a68b8 (the same figures as a
signoff sim run before it), with `d2s_tap` as the output tap; the last column
is the clean-clone sign-off run of 61e1b37, before the copies had their own node.
`vctrl_ripple_mv` is the same measure 5 ns later, away from REF's edges, and `vctrl_kick_avg_mv`
the same measure on VCTRL averaged over one ring period. At ss the ring's own ripple (0.592 mV)
sets the figure, above the 0.5 mV aimed for; the kick itself is gone at every corner.

Hand runs of the ff lock deck with other time constants: 20 ns gave a kick of 0.272 mV (the 2 us
run's kick was not read). With the RC the lock error's scatter from window to window at ff rose from
about 4 to 6 ps rms in the hand runs, and to 10.5 ps rms in the sign-off runs (4.7 ps before, run
of 61e1b37); why is not found. The hand runs were made outside the sign-off's folders, and whether
they had its ngspice settings (`ngbehavior=hsa`) was not recorded, so they may not compare with the
sign-off runs.

The loop's own figures moved with the copies off VCTRL (loop bench, schematic, clean-clone
sign-off runs of a6b670c before and 2d28ed8 after). The stages' load on VCTRL at the lock point,
N = 18 start run, fell from 3.168, 3.638 and 3.240 pF to 1.247, 1.656 and 1.177 pF at tt, ss and
ff, more than the copies' three stages' share of the nine. Alpha from the N = 18 start run's decay
rose from 0.130, 0.074 and 0.151 to 0.205, 0.139 and 0.260, against 0.183, 0.138 and 0.209
predicted, and row `model_match` came to 32.2, 27.4 and 34.8%. Why the load fell by that much was
not studied.
