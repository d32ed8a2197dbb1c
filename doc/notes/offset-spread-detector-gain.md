# Offset spread: 31.3 mV at one of eight samples, from the detector's gain on Vos

**Seen in:** `signoff run -j 7 signoff/kniva.toml` on the drawn, extracted slice (tree of
commit cbf6b3a): offset_spread 9.5-31.3 mV over the eight samples at tt, 31.3 mV at sample 5
(limit 30). Before each slice had its own bias line, sample 5 read 32.1 mV.

**What was measured:** every held zero carries each slice's OTA input offset Vos, and the
detector gives the slice the difference from the slice that sampled before it. A scratch copy
of the mismatch deck without mismatch, with 2 mV in series with the pair's vref gate of
slice 1 only, moved slice 1's zeros by +10.7 mV and slice 2's by -8.6 mV on the schematic,
and by +10.8 mV and -8.7 mV on the extracted slice: o_k = 5.4 Vos_k - 4.3 Vos_(k-1) in both,
as 1 + Cdet/Cf and Cdet/Cf with Cdet = 2 pF and Cf = 0.5 pF predict. The extracted slice's
zeros sit 17.5 mV higher than the schematic's in every slice (coupling from the phase lines
onto sum, the same in each slice, so it adds nothing to the spread).

The schematic slice read 9.5-15.6 mV over samples 1-5, which first looked like the
extraction doubling the random part. It is not: the extracted netlist's devices draw other
random numbers for the same seed, the extracted slice without its wiring capacitance reads
the same as with it (27.0 against 27.2 mV at sample 1), the kit's mismatch term gives the
extracted pair (w=600, one device a side) and mirror the same spread of Vgs as the
schematic's (0.64 and 0.82 mV rms over 24 seeds of a scratch deck), and the schematic slice
with eight other seeds (`--seed 101`) reads 10.3-28.2 mV. The worst of eight samples sits
near the limit on either netlist: with Vos near 1.1 mV sigma (pair 0.96 mV, mirror 0.4 mV),
5.4 Vos_k - 4.3 Vos_(k-1) has a sigma near 7.6 mV. A numerical draw of that formula (200 000
sets of four) puts the range of four above 30 mV in 7.4 % of sets, so the worst of eight
samples passes 30 mV about half the time; at 0.8 mV sigma, in 0.6 % of sets and 5 % of
eight-sample runs.

**Fix:** not made. Vos sigma must fall to about 0.8 mV (the architecture's budget), which
takes the pair and mirror areas up by about a half, with their capacitance on sum and d1,
and so a redrawn slice and the sample loop's speed rechecked at ss_hot.

**Attempts:**

| attempt                                         | run                          | offset_spread |
|-------------------------------------------------|------------------------------|---------------|
| a bias line a slice (kniva_bias)                | extracted, 8 samples         | 9.5-31.3 mV (32.1 before) |
| mirror load 80/4 against 40/2 (a quarter of its Vt mismatch, same gm) | schematic, samples 1-5 | 7.9-15.3 mV (9.5-15.6 before) |

**Later:** the channel decks lost the clock's two kit inverters (the note on the channel benches'
cost). Their transistors drew mismatch numbers too, so every sample now draws other
numbers for the same seed: `signoff run -j 5 signoff/kniva.toml` on commit 9062dcc reads
offset_spread 8.0-25.8 mV over the eight samples, and the row is met. Nothing in the slice
changed, and the margin is the one computed above: the worst of eight samples passes 30 mV
about half the time at 1.1 mV sigma. The OTA's offset budget stays open in signoff/pending
(budget_offset).
