# Flow: the stock synthesis put az on an inverted clock

**Seen in:** the first run of flow/flow.tcl, with the flow's own Yosys synthesis of
rtl/kniva_rotator.sv (SYNTH_HDL_FRONTEND = slang). The routed netlist (6_final.v) clocked the
az flop, a `sky130_fd_sc_hd__dfstp_1`, from an `inv_1` on a clock-tree leaf. The flow met its
slack rows (setup 0.136 ns slow, hold 0.146 ns fast), since the timer follows the inverter,
but tests/test_flow.py (test_routed_clock_reaches_flops_through_the_tree) failed on it.

**Cause:** the one described in the note on az and the inverted clock. az changes on falling
edges only and is 1 in reset, the kit has no falling-edge flop with an asynchronous set, and
the stock script's flop mapping, left to choose, takes a rising-edge set flop behind a clock
inverter. The project's synthesis script avoids that with its `dfflegalize` step, but the
flow's script has no hook for it.

**Fix:** flow/flow.tcl runs the project's synthesis (tools/synth_rotator.tcl) into its own
folder, and flow/config.mk hands that netlist to the flow (SYNTH_NETLIST_FILES), which takes it
from the floorplan on. The routed netlist then clocks all 53 flops from the clock tree's
buffers (34 on rising edges, 19 on falling ones), and the test passes.
