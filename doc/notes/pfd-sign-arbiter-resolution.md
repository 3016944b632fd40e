# pfd: SIGN sampled the arbiter before it had resolved

The SIGN flop samples the cross-coupled arbiter six inverters after DN. For errors of a few ps
the arbiter needs longer than that to resolve, so the flop read "FB led" for small REF leads and
the SIGN threshold sat on the REF-leads side. A hand-run sweep of the detector alone (kit
inverters driving REF and FB, 2 ps steps, no mismatch, schematic) put the threshold between +6
and +8 ps at tt and between +10 and +12 ps at ss. On the detector-and-pump bench at ss it sat
between +10 and +19 ps at the mux inputs. The trim nulls SIGN, not the error, so that offset
would stay in the loop as static error.

The clock tap now has ten inverters. The same sweep then puts the threshold between 0 and +2 ps
at tt and between +2 and +4 ps at ss. The tap must stay shorter than the time both pump halves
are on (about 470 ps at tt), because the arbiter's outputs return to the idle state when the
detector resets.
