# OTA: 69-72 dB at the top of the swing at ss_hot, 1.62 V

**Seen.** With the L = 1 um pair (see the pair-length note) the plain two-stage OTA gave 81 dB
at tt, out = 0.9 V, but 67-72 dB at ss_hot with out = 1.40 V, against >= 74 dB at every
corner over 0.43-1.40 V. The run: scratch open-loop decks (1 pF, out placed at 0.43, 0.9 and
1.40 V by the 1 Gohm fixture) at tt, ss_hot and ss_cold.

**Cause.** Two losses at once. (1) Headroom of the first stage: at ss_hot the tail sits at
0.92 V (inputs at 0.45 V) and the mirror and driver gates near 0.65-0.70 V, so the pair had
0.23-0.35 V and a gm/gds of 22-45: stage 1 gave 22-37. (2) The pfet load of the second stage
has 0.22 V at out = 1.40 V and 1.62 V, twice its 0.10 V Vdsat, and its gds rises to about
0.17/V of its current; with the nfet driver's own gds beside it stage 2 gave 50-60.

**Fix.** nfet lvt mirror and driver (Vgs 0.55-0.60 V, so o1 sits low), the driver near weak
inversion (W/L 32 a unit); an lvt pfet cascode on the output side of the pair, its gate
(vcp) made by a small lvt diode from the tail 40x denser than the pair, so M2 keeps 0.20-0.22
V at every corner; an nfet lvt cascode on the driver, gate from a 3 uA lvt diode with an nfet
gate capacitor. The pfet load then sets stage 2 alone. A cascode on the diode side too was
squeezed into triode (d1 is 0.2 V above o1) and gave 8 mV of systematic offset; without it
3 mV. Gain now, from benches/ota.sp through `signoff sim` (worst of 0.43/0.90/1.40 V):
86.1 dB tt, 76.0 dB ss_hot, 84.1 dB ss_cold, 89.8 dB ff_cold.
