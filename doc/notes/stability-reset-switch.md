# Stability: the reset loop's margin depends on the reset switch and the pair's Cgs

**Seen.** With rst at wn=1 wp=2 the reset case gave 18 deg (first-cut OTA) and 37.5 deg
(cascoded OTA, Cc 1 pF) at tt; at wn=3 wp=6 the same OTA gave 43.8 deg. The run: the
stability deck's reset case alone at tt, one run per size.

**Cause.** In reset the loop closes through rst's Ron in parallel with unit 0 (Cf) onto the
sum node, which carries the pair's Cgs and the off switches: the feedback factor has a pole
at 1/(2 pi Ron (Cf + Csum)) and a zero at 1/(2 pi Ron Cf). At Ron 2-3 kohm and Csum near
0.8 pF the pole lands near 50 MHz, under the loop's crossing, and takes 20-30 deg.

**Fix.** The deck runs rst at the slice's wn=3 wp=6; the OTA's Cc (2.07 pF) keeps the reset
crossing at 50-130 MHz across corners, with 68-86 deg. A smaller rst (for less injection) must
be rerun here.
