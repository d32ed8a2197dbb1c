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

**Status:** not fixed here; the rotator's logic is already near its floor (17 outputs change
on both clock edges and take two flops each). What a bench can do: run the kit-cell rotator
only where it must (the function bench, as planned), give its transient a maximum step near
1 ns if its analog nodes allow, and use the d_cosim rotator elsewhere (R14).
