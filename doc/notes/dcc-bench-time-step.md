# Corrector bench: a limit cycle made by the time step

## Failing case

In the clean-clone sign-off run of 27a68b8 the corrector bench gave no duty figure at ff, mismatch
sample 5, 900 MHz with a 48% drive: VC still moved 2.68 mV over the last 80 periods. Its
10-period means swung between 538.1 and 543.1 mV with a period of about 120 clock periods and did
not decay over the 410 periods run.

## Cause

The closed-loop run took at most 50 steps a period, 22.2 ps at 900 MHz, where IN's falling edge
takes about 30 ps. Rerun of the bench's own deck from that run (same header and cells, with the
sign-off's ngspice settings), node by node over the cycle:

- CKO's duty held at 48.8 to 49.1%, and IB and the tap's filtered gate moved by less than 0.5 mV,
  so neither the tap nor the bias line drove the cycle.
- The corrector's output toggled between two duties, 49.4% and 50.4%, as VC crossed about 538 to
  541 mV. Within about ten periods X's undershoot as IN falls moved from -88 to -61 mV and X's ramp
  started 9 ps earlier, over less than 1 mV of VC, ten times the slope the loop has elsewhere.
- The same deck with at most 11.1 ps a step settles at 543.1 mV, and with 5.6 ps at 541.6 mV, with
  no cycle.

So the undershoot, and with it the ramp's start, depended on where the time steps fell on IN's
edge. That put a step of about a point into the duty against VC, and the loop hunted across it.

## Fix

The closed loop now runs at 100 steps a period (11.1 ps at 900 MHz). The probes that find the
start point keep 25 steps a period, since the closed loop settles from wherever they leave it.
In the clean-clone sign-off run of 2d28ed8 every one of the 30 samples settles, and row `duty`
gives 48.355 to 50.965% (schematic); ff alone gave 49.709 to 50.965% in a signoff sim run before
it.

Hand runs of a bench deck need the sign-off's ngspice settings (the `.spiceinit` that `signoff`
writes, with `ngbehavior=hsa`). Without them the same deck draws other mismatch and gave other
probe errors (0.054 against 0.003 at VC = 0.45 V, 600 MHz).
