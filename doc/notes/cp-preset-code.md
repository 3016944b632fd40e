# cp: the VCTRL preset as a code

The first pump had two preset taps, mid (VDD/2) and a fixed fast tap at 7/16 of the supply. The
fixed tap started the ring 7 to 17% fast of its lock point, depending on where the lock point sat
in its band, which gave start errors of 1.7 to 2.9 ns after the aligned window and output pulses
near 39% of the period (loop bench, tt and ff, schematic).

The preset is now a 3-bit code under PRESET_EN. Code 0 is mid and every code above it lowers
VCTRL by one step of VDD/52, so the ring speeds up a little each code. The logic steps the code
up from mid until the ring's count over M = 128 periods first reaches M + 2 (1.56% fast), so the
ring starts between 1.56% fast and 1.56% plus one step fast of the lock point.

| PRESET_EN | PRESET[2:0] | VCTRL |
|---|---|---|
| 0 | any | released (the pump or the hold keeps it) |
| 1 | 0 | 26/52 of VDD (mid) |
| 1 | k = 1 to 7 | (26 - k)/52 of VDD |

## Step size

The step has two bounds. A step must stay under 3.4% of frequency at the largest κ, so that the
first code past M + 2 lands the ring at most 5% fast. Seven steps must reach 8% + 1.56% fast at
the smallest κ, so that a lock point anywhere in the band's ±8% about mid is reached. With κ from
0.44 to 0.88 /V (ring bench, tt, schematic) this asks for a step between 31.5 and 38.6 mV at
1.8 V. VDD/52 is 34.6 mV at 1.8 V, 32.9 mV at 1.71 V and 36.3 mV at 1.89 V, which gives 3.0 to
3.2% a step at κ = 0.88 /V and 10.1 to 11.2% of reach at κ = 0.44 /V. The rule holds for any ring
whose κ spans a ratio of at most 2.4 between its slowest and fastest band. If the ring's κ moves,
the step is moved by changing the number of units above the mid tap and below the code-7 tap.

## Circuit

The divider is 52 equal `res_high_po_0p69` units (L = 3.5 µm, about 1.9 kΩ each): 26 above the
mid tap, 7 between the taps and 19 below code 7. A pMOS at the top and an nMOS at the foot cut
its current when PRESET_EN is low. An `and4` decoder and a transmission gate per tap select one
tap onto PSEL, which reaches VCTRL through the existing series gate. With the preset off, PSEL is
held at the dummy node so that the series gate leaks nothing.

Preset voltages measured on the detector-and-pump bench (pump alone, VCTRL carrying only its MIM,
schematic, no mismatch; tt 1.8 V, ss 1.71 V, ff 1.89 V):

| code | tt (V) | ss (V) | ff (V) |
|---|---|---|---|
| 0 | 0.8961 | 0.8522 | 0.9403 |
| 1 | 0.8619 | 0.8198 | 0.9044 |
| 2 | 0.8277 | 0.7873 | 0.8685 |
| 3 | 0.7935 | 0.7549 | 0.8326 |
| 4 | 0.7594 | 0.7224 | 0.7967 |
| 5 | 0.7252 | 0.6900 | 0.7608 |
| 6 | 0.6910 | 0.6575 | 0.7248 |
| 7 | 0.6568 | 0.6251 | 0.6889 |
