# Rotator at transistor level: about 2.5 minutes a frame, not 10-30 s

**Seen in:** a scratch run at tt of the synthesised rotator alone (build/rotator/kniva_rotator.spice,
210 kit cells, 2676 transistors, 53 flops), clk from a pulse through two kit inverters, rst_n
rising at 181.25 ns, outputs on 20 fF, `tran 0.1n 1.42u` (7 frames with the reset): 18 min 54 s
wall on one core. The same deck with the RTL in d_cosim (benches/rotator_cosim.spice): 18 s.
The design review (R14) had budgeted 10-30 s a frame for the transistor-level rotator.

**Cause:** two parts, measured with `rusage all` on shorter runs of the same deck.
ngspice spends about 115 s expanding the kit cells' transistor subcircuits and their
parameters before the first time point, whatever the run's length. The transient then costs
about 0.7 s per ns (2.4 min a frame) with the maximum step at 0.1 ns, which `tran 0.1n` sets:
every half tick (6.25 ns) takes at least 62 steps, and all 53 flops' internal clock nodes
switch at every clock edge. Over the first 300 ns of the same deck, the whole run took 331 s
with the maximum step at 0.1 ns and 218 s with it at 1 ns (`tran 0.1n 300n 0 1n`): about 215 s
against 100 s of transient. Every output had the same edges in both, within 0.2 ns as read
from the saved points (1023 of them at 1 ns, 3341 at 0.1 ns).

**Cause, set-up part:** every kit MOSFET is a subcircuit that carries its 48 model bins
(5330 lines for nfet_01v8), copied for each instance, and the cost grows faster than the count:
50, 100 and 200 dfrtp_1 cells alone took 24 s, 112 s and 439 s to expand; 2500 bare nfet_01v8
instances 94 s; the whole analog channel without the rotator (about 500 devices) 1.3 s.

**Fix:** every channel deck gives its transient a maximum step of 2 ns (`tran 0.1n T 0 2n`);
the step still shrinks at each clock edge, and the waveform is linearised at 0.1 ns for the
measurements. On the whole function deck 100 ns then took 303 points and 18.6 s (1109 points
and 55 s before). The set-up cost is the kit's, paid once a run. The function bench, the only
one with the kit-cell rotator (as planned), still takes about 10 minutes a corner, against the
5 minutes a run aimed at: it has `minutes = 40` in signoff/kniva.toml and stays a listed miss
of that aim. The rotator's logic is near its floor (17 outputs change on both clock edges and
take two flops each); the long benches use the d_cosim rotator (R14).

**Then:** on a slower machine the same bench took 20-27 minutes a corner in CI and 34 minutes
alone, and at ss_cold the kit-cell rotator broke the phase table
(doc/notes/rotator-ff-cold-tick-slip.md). The function bench now runs the RTL in d_cosim at
every corner (about a minute at tt), and the kit-cell rotator runs only in the supply bench at
tt (benches/supply.sp): reset and four frames, 1 us, whose phase edges benches/post.py supply
counts against the phase table. On this machine the kit cells' set-up took about 4 minutes
and the transient about 0.5 s per ns (a cut copy of the deck, 0.2 us).
