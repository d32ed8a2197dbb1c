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

**Cause:** not found yet. The tick counter's flops are sky130_fd_sc_hd__dfstp_1 with their
asynchronous set on the reset synchroniser's output (rel2); a tick skipped ahead is what a
short pulse on that net, or a hold race on the counter's short paths at the fast corner,
would do. The bench saves only the rotator's outputs, not its inner nets.

**Attempt:** one scratch run with a clkbuf_16 between the clk pin and the 53 flops (a sharper,
stronger clock) at ff_cold; its result is in the README's record of this run, or it had not
finished when this was written.

**Status:** open; function_all at ff_cold is in signoff/pending as not measured.
