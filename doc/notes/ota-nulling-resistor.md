# OTA: the kit's high-resistance poly models are silent in .noise; a long Rz made a gain shelf

**Seen.** (1) A .noise run of one sky130_fd_pr__res_high_po_0p35 (l=2) into a 1 Tohm load
gave 4e-13 V/rtHz at 1 MHz, and res_high_po_0p69 2e-13: no thermal noise at all. The same run
with sky130_fd_pr__res_generic_po gave 7.6 nV/rtHz, its 4kTR. (2) With Rz from res_generic_po
at l=10-12 um (1.1-1.3 kohm) the OTA's open-loop gain flattened near 0 dB from 60 to 300 MHz
at the res-high corners; in unity feedback with 1 pF the crossing moved to 175-280 MHz with
0-55 deg, and the stability deck's reset case fell to 35 deg at ss_cold. The runs: a scratch
.noise deck of the three resistors at tt; the open-loop and stability decks at tt, ss_cold and
ff_cold with lz = 6, 7, 8, 10, 12.

**Cause.** (1) res_high_po_0p35 and _0p69 are written with resistances that depend on
v(r0,r1); ngspice turns them into behavioural sources, which make no noise, and res_high_po
itself sets isnoisy=0. res_generic_po is a plain resistor model. (2) The LHP zero
1/(2 pi Cc (Rz - 1/gm2)) fell to 70-110 MHz, near the crossing, while the poles at
300-500 MHz (pair cascode node, mirror, Rz with the gate of the driver) kept their lag.

**Fix.** Rz is res_generic_po, w = 0.5 um, l = 8 um (870 ohm at tt), zero near 120 MHz; Cc
2.07 pF. With it every stability case holds >= 62 deg at all four corners. The unity-feedback
figure pm_ol_deg of benches/ota.sp still shows the shelf at ss_cold (37 deg at 226 MHz; no
slice loop is a plain follower with 1 pF, the bench calls it informative).
