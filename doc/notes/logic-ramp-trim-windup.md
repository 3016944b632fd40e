# logic: the trim winds up on a supply and temperature ramp

In the ramp cases the trim loop read the loop's tracking lag as a static offset. While supply and
temperature move, the loop settles a few picoseconds behind the drift with an error of one sign,
so SIGN held one way and the trim stepped on it for the whole leg of the ramp. At N = 18 it walked
from 0 to -13 on the cold, low-supply leg and to +14 on the hot leg. When the ramp turned, those
codes added their current to the new lag of the other sign, and the error reached -43 ps at the
first turn and 79 ps in all (logic bench, `ramp_n18`, model, tt parameters, before the fix). At
N = 12 the trim spanned -8 to +5 and the error 37.7 ps.

An offset and a lag differ in how they behave once the trim has reached them. The trim walks onto
a static offset, SIGN turns, and from then on it only dithers about that code. A lag comes later,
while the part is locked and already trimmed. So we let the trim walk freely until its steps
first change direction, and from then on keep it within 4 codes (about 8 ps) of the code where
they turned. A part past LDET's threshold still walks its whole way in one direction, since its
steps do not turn until the balance. The bound is cleared whenever the trim stops running, so
every new lock finds its own code.

| case | TRIM during the ramp | worst error during the ramp | result |
|---|---|---|---|
| `ramp_n12`, before | -8 to +5 | 37.7 ps | pass |
| `ramp_n12`, after | -6 to +2 | 32.1 ps | pass |
| `ramp_n18`, before | -13 to +14 | 79.1 ps | lock lost at 1.889 V, 123.5 C |
| `ramp_n18`, after | -3 to +5 | 64.8 ps | lock held, VCTRL at 1.699 V |

All figures come from the logic bench on the model with the tt parameters. `untrimmed_lead` and
`untrimmed_lag` still lock and trim to 10.7 and 11.2 ps at the end codes -32 and +31.

With the fix `ramp_n18` no longer loses lock, but VCTRL still passes the pump's compliance at the
hot end. That part is a matter of the band the search picks, and it is covered in the note on the
band's headroom for the ramp at N = 18.

Following a slow drift of the offset beyond the 4 codes is left to the background drift tracker,
which is later work.
