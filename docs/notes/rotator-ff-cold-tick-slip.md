# Transistor-level rotator skips a tick at ff_cold

**Seen in:** the function bench at ff_cold (1.98 V, -20 C; `signoff sim signoff/kniva.toml
function --corner ff_cold`), the only bench that runs the rotator as its 210 synthesised
sky130_fd_sc_hd cells at transistor level. Up to frame 8 every edge of valid and held was
where the phase table puts it; at 1987.5 ns (frame 8, tick 15) valid fell one tick early and
from then on every frame ended a tick early, so benches/post.py stopped the run ("frame 10:
valid low at tick 15"). The held values were still right before the slip (1.14 V for 0.3 pC:
gain 2.28 V/pC, the low-capacitance corner). At tt, ss_hot and ss_cold the same netlist kept
the table through all 12 frames, and the RTL in d_cosim kept it at ff_cold through 44 frames
(inl_high, inl_low, settle).

**Cause:** the 53 flops' clock pins hung straight on the clk port (about 95 fF), driven by
the bench's kit inverter; at the fast corner the flops' short paths (the tick counter feeds
back through one gate) raced the slow clock edge. The tick counter's flops are dfstp_1 with
their set on the reset synchroniser's output, so the count jumped ahead by one.

**Fix:** tools/rotator_spice.py puts one sky130_fd_sc_hd__clkbuf_16 between the clk port and
every flop's clock pin (net clk_i); tests/test_rotator.py checks it. The same function bench
at ff_cold with that buffer kept the phase table through all 12 frames: gain_err_pct 13.78 %
(limit 15), idd 2.835 mA (`signoff sim` of the bench on a copy of the netlist with the
buffer, at ff_cold).
