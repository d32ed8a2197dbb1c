# Offset spread: twice the schematic's random part on the extracted slice

**Seen in:** `signoff run -j 7 signoff/kniva.toml` on the drawn, extracted slice (tree of
commit cbf6b3a): offset_spread 9.5-31.3 mV over the eight samples at tt, 31.3 mV at sample 5
(limit 30). The same deck on the schematic slice (`signoff sim signoff/kniva.toml mismatch
--corner tt --samples 5 --schematic`) read 9.5-15.6 mV over samples 1-5; the extracted
slice read 9.5-31.3 mV over the same five. Before each slice had its own bias line, sample
5 read 32.1 mV.

**What was measured:** every held zero carries each slice's OTA input offset Vos, and the
detector gives the slice the difference from the slice that sampled before it. A scratch copy
of the mismatch deck without mismatch, with 2 mV in series with the pair's vref gate of
slice 1 only, moved slice 1's zeros by +10.7 mV and slice 2's by -8.6 mV on the schematic,
and by +10.8 mV and -8.7 mV on the extracted slice: o_k = 5.4 Vos_k - 4.3 Vos_(k-1) in both,
as 1 + Cdet/Cf and Cdet/Cf with Cdet = 2 pF and Cf = 0.5 pF predict. The extracted slice's
zeros sit 17.5 mV higher than the schematic's in every slice (coupling from the phase lines
onto sum, the same in each slice, so it adds nothing to the spread). Solved for Vos, the
extracted slices' random part is about twice the schematic's.

**Cause:** not found yet. The kit's mismatch term goes as 1/sqrt(l w mult); the extracted
input pair (w=600 l=0.7, one device a side) and mirror (w=40 l=2) carry the same areas as
the schematic's (w=100 m=6 mult=6; w=40 l=2), and the devices with m= and no mult= in the
schematic (tail, load, cascode, driver) are more pessimistic there, not less. Which
extracted device carries the larger random term is the next step, by the same series source
on one device at a time under mismatch.

**Attempts:**

| attempt                                         | run                          | offset_spread |
|-------------------------------------------------|------------------------------|---------------|
| a bias line a slice (kniva_bias)                | extracted, 8 samples         | 9.5-31.3 mV (32.1 before) |
| mirror load 80/4 against 40/2 (a quarter of its Vt mismatch, same gm) | schematic, 5 samples | 7.9-15.3 mV (9.5-15.6 before) |

The mirror change moves the schematic's figure little and needs the slice redrawn, so it is
not taken. The row stays in signoff/pending with its best figure, 31.3 mV.
