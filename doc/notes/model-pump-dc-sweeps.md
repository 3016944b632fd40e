# model bench: the pump's DC sweeps converge point by point

The pump's tables take more than half of each characterisation (692 s of 1190 s wall at tt, in
the loop bench's characterisation on a loaded machine), and there are fifteen characterisations
in a whole sign-off (nine model runs, three in the loop bench, three under the pump fault).

Cause. Under the simulator settings that `signoff` gives every deck (its `.spiceinit`, with
`ngbehavior=hsa`), each point of a DC sweep of the pump restarts by gmin stepping instead of
from the last point's solution. One 12-point sweep of the UP current at ff took 6787 iterations
with those settings and 724 without them, and a sweep in 20 uV steps still stepped gmin at every
point. A single transistor and the bias cell alone sweep normally with both settings.

Attempt, taken back. All the pump's states (band, UP, DN, idle, HOLD at three trim codes) were
made steps of a second sweep source driving the inputs, so that one DC sweep covered them all.
Without `signoff`'s settings it needed 96171 iterations in place of about 184000, with every
current within 3e-6 of the single sweeps and every leakage within 3e-15 A (tt, schematic). Under
`signoff`'s settings it was slower than the single sweeps, and the model bench at tt ran past its
30-minute time-out on a loaded machine. `itl2`, `rshunt`, `vntol`, `reltol`, `pivtol` and `gminsteps` did not bring
back the convergence from the last point. The single sweeps stay.
