# cp: replica loop rang with a 0.3 pF Miller capacitor

With a 0.3 pF Miller capacitor from VBN to VREP, the replica loop in `cp` did not settle after the
preset switch released VCTRL. In a transient at tt (pump idle, VCTRL at 0.886 V on the MIM), VREP
swung between 0.80 and 0.99 V and VBN between 0.71 and 0.83 V over a few hundred ns, and the dummy
node followed, so the first pump pulses after release moved VCTRL by the wrong amounts.

The loop is a two-stage amplifier (the rail-to-rail transconductor, then the replica sink as a
common-source stage), and with 0.3 pF its unity-gain frequency of about 75 MHz sat above the
second pole at VREP. The capacitor was raised to 1.4 pF (a 27 x 27 um MIM), which puts the
crossover near 10 MHz, and the same transient then holds VREP within 1 mV of VCTRL.
