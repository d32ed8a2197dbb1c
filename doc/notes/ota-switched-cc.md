# Integrator: one Miller capacitor for every loop, and where the second one goes

**Seen.** With the OTA 2.2x faster (tail 300 uA, pair 6 x 100/0.7), one Cc sized for the
high-range sample loop left reset at 38.9 deg at ss_cold. Switching a second capacitor in
whenever the slice was not sampling on the high range met every margin, but inl_high rose at
tt (0.055 to 0.144 % FS) and stayed at 0.180 % at ss_hot: the high-range hold loop, with both
capacitors, recovered from the step that trk puts on the output (the bus still holds the
previous presentation) more slowly than the first cut. Runs: the stability bench at four
corners; inl_high at four corners; a scratch transient of one slice with the bus precharged
to 0.45 or 1.25 V before trk closes (ss_hot): at tick 3.5 the output was 1.3 mV off after the
larger step with both capacitors, 0.09 mV with the OTA's own capacitor alone.

**Cause.** The hold loop on the high range has beta near 0.7, not 1 (unit 0 against the
pair's gate and the wiring on sum), so it does not need the unity-feedback capacitor. And a
second capacitor hung on the OTA's Rz node shares its nulling resistor, whose zero then falls
to about 80 MHz for 5.6 pF and flattens the gain near 0 dB at the res-high corners (the
nulling-resistor note): reset and the low-range wait lost their margin at ss_cold.

**Fix.** kniva_ccsw: the second capacitor (3.5 pF) goes on o1 through its own nfet switch and
its own poly resistor (about 700 ohm with the switch), and is in only while rst_en is high or
the group is in the loop (NOR(rst, grp)). Released, its inner plate is parked on a half-unit
replica of the driver's Vgs, 1 mV from o1 at the frame edge in the scratch transient, so the
reconnection at reset makes no step worth the name. The high range's sample, hold and wait
run on the OTA's own 2.15 pF with Rz 650 ohm (66 deg at ff_cold in hold). The stability bench
gained the wait cases, and its kniva_ccsw takes rst and grp from each case.
