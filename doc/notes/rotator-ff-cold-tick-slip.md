# Transistor-level rotator: a skipped tick at ff_cold, a wrong slice at ss_cold

**Seen in:** the function bench at ff_cold (1.98 V, -20 C; `signoff sim signoff/kniva.toml
function --corner ff_cold`), the only bench that runs the rotator as its 210 synthesised
sky130_fd_sc_hd cells at transistor level. Up to frame 8 every edge of valid and held was
where the phase table puts it; at 1987.5 ns (frame 8, tick 15) valid fell one tick early and
from then on every frame ended a tick early, so benches/post.py stopped the run ("frame 10:
valid low at tick 15"). The held values were still right before the slip (1.14 V for 0.3 pC:
gain 2.28 V/pC, the low-capacitance corner). At tt, ss_hot and ss_cold the same netlist kept
the table through all 12 frames, and the RTL in d_cosim kept it at ff_cold through 44 frames
(inl_high, inl_low, settle).

**Cause:** not shown on the rotator's inner nets, which the bench does not save. The 53
flops' clock pins hung straight on the clk port (about 95 fF) behind the bench's kit
inverter, and a stronger, sharper clock removed the slip (below); the likeliest mechanism is
a race of the tick counter's short feedback paths against the clock edge at the fast corner.

**Fix:** tools/rotator_spice.py puts one sky130_fd_sc_hd__clkbuf_16 between the clk port and
every flop's clock pin (net clk_i); tests/test_rotator.py checks it. The same function bench
at ff_cold with that buffer kept the phase table through all 12 frames: gain_err_pct 13.78 %
(limit 15), idd 2.835 mA (`signoff sim` of the bench on a copy of the netlist with the
buffer, at ff_cold).

**Then:** the signoff run at 42e7662 (with the buffer) met function_all at tt (0.32 %),
ss_hot (14.61 %) and ff_cold (13.78 %), but at ss_cold the rotator presented slice 3 in
frame 3 where the table has slice 2 ("frame 3 presents held index 3, schedule says slice 2"),
so that run gave no figure; without the buffer the same corner had read 11.59 %. The buffer
delays every flop's clock by a few hundred ps at the slow corner against the inputs and
rst_n, which enter the flops unbuffered; that is where to look next (reset release and the
rotator's inner nets at ss_cold).

**Status:** the ss_cold failure was the trapezoidal integration at a long time step, not a
race in the netlist (doc/notes/rotator-trapezoidal-step.md); with Gear the netlist with the
buffer keeps the phase table over 12 frames at ss_cold, ff_cold and tt
(doc/runs/rotator-kit-12frames.md). Without the buffer, the rotator alone under Gear kept
the table at ff_cold too, so the skipped tick was most likely the same artefact.
