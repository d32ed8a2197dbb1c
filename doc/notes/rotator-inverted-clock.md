# Rotator: az was mapped onto an inverted clock

**Seen in:** the first synthesis of rtl/kniva_rotator.sv with tools/synth_rotator.tcl
(`yosys -c tools/synth_rotator.tcl`, sky130_fd_sc_hd typical Liberty). The mapped netlist had
a `sky130_fd_sc_hd__clkinv_1` on `clk` clocking one `sky130_fd_sc_hd__dfstp_1`: the az flop.
The same run used `lpflow_inputiso1p_1` and `lpflow_isobufsrc_1` (power-domain isolation
cells) as plain gates.

**Cause:** az changes on falling edges only and is 1 in reset. The kit has no falling-edge
flop with an asynchronous set, and Yosys's flop legaliser, left to choose, turned the
falling-edge set flop into a rising-edge one (dfstp) behind a clock inverter rather than a
falling-edge reset flop (dfrtn) between data inverters. That puts a local clock inverter
outside any clock tree, with its own skew against the other 52 flops. abc uses any cell in
the Liberty unless told otherwise.

**Fix:** the script legalises the falling-edge flops first, to `$_DFF_NN0_` only
(`dfflegalize -cell $_DFF_NN0_ 01 t:$_DFF_N*`), so the one that resets to 1 becomes a dfrtn
with an inverter on its D and on its Q; and abc gets `-dont_use` for the `lpflow_*` and
`probe*` cells, as the kit's OpenROAD platform has them. Every flop's clock pin is now `clk`
itself; tests/test_rotator.py checks that (test_every_output_leaves_a_flop_through_a_buffer),
and that each output is a buf_2 fed by a flop, an inverter of a flop, or the XOR of one
rising-edge and one falling-edge flop.
