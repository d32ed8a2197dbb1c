# Bias line kicks: memory and INL of 0.3-0.8 % FS

**Seen in:** the first channel runs at tt (`signoff sim signoff/kniva.toml inl_high`,
`inl_low`, `settle`): inl_high 0.31-0.49 %, inl_low 0.64 %, memory up to 0.77 %, settle
0.25 % FS; the held output still moved 1-2 mV between 120 ns and the end of its frame, and
each held value followed the frame before it. A scratch copy of inl_high saving vbp, vref,
`in`, the bus and two slices' nodes showed vbp 2-3 mV off after every large output step and
back only after 60-80 ns, and a slice's output drifting 3-6 mV in hold while its sum node
stayed put.

**Cause:** every OTA's current sources hang on one vbp line with 35-40 pF of gates, fed by a
50 uA diode (about 0.6 mS): a 60-80 ns time constant. Each output step of 0.8 V couples
through the second-stage loads' Cgd (a few hundred fF an OTA) into vbp; the OTAs' offsets
and their input pairs' tail voltages follow vbp, and the sum nodes' charge moves with them.

**Fix:** the pfet diode carries eight 25 uA units (200 uA, a 1:20 nfet mirror of the bench
current), so vbp recovers about four times faster. The same scratch run then gave inl_high
0.075 % and memory 0.06 % at tt. What is left is mostly the buffer's own step coupling into
vbp (about 1 mV, decaying over 100 ns in hold) and the held slice's recovery from the bus
kick; see the settle and inl rows in signoff/pending.
