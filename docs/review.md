# KNIVA review table

The project's own record of the plan's design review (R1 to R14, "KNIVA design review of the
plan") and of the two cases of its second review (S1, S2), each with the bench, row or run
that shows it, and its status: closed (the named runs show the fix at every corner they
cover), open (they do not yet, or a part of the fix is missing), or not yet built. Every
figure is from the schematic (nothing is drawn yet), from the signoff run at 42e7662 named in the
README's table of results unless another run is named.

| R | finding, in short | shown by | status |
|---|---|---|---|
| R1 | the low-range group was never emptied in discharge | grp low in D 0-8.5 with the group shunted to vref (cells/kniva_slice.spice, rtl/kniva_rotator.sv); inl_low and mismatch put a 0.9 FS sample before a zero on every slice and print memory_pct: inl_low memory 0.010-0.040 % at the four corners | closed |
| R2 | the range series switches put a pole in the low-range loop | ron_series row (Ron(xt-sum) + worst Ron(xb-out)) at ss_cold: 193.7 ohm against 200; stability bench runs the low range in sample and hold at out = 0.45, 0.9, 1.35 V: pm_int_deg 62.8-83.1 deg over the corners | closed |
| R3 | standard-Vt gates have a dead zone at 1.62 V, ss | every switch is lvt (cells/kniva_tgate.spice); ron bench sweeps each gate over 0.43-1.40 V; rows ron_input, ron_reset, ron_mux, ron_flip, ron_shunt, ron_series at ss_cold, all met | closed |
| R4 | a standard pfet pair leaves the tail no headroom at ss_cold | lvt pair, well on its common source; tail_headroom row: tail Vsd 0.487 V at ss_cold (limit 0.15) | closed |
| R5 | the buffer was budgeted on the easier step | settle bench prints the residual on sn at the end of az (az_residual_uv) beside hold_settling; frame orders of R1 in inl and mismatch | open: hold_settling is met at every corner, but the az residual is 345-480 uV against the 80 uV aim, and the buffer's GBW is 51 MHz at ss_hot against 75; the bus precharge fallback is not built (signoff/pending: budget_buffer) |
| R6 | the small-signal benches had no operating point | stability and noise decks: 1 Gohm (noisy=0) with a DC term across each feedback capacitor, every output printed at the operating point, the run stopped outside 0.40-1.40 V | closed |
| R7 | the reset state left sn and bus floating | rtl/kniva_rotator.sv holds az and fb closed, every slice in discharge and smp0 closed while rst_n is low; tests/test_rotator.py checks the reset values; the channel decks start from reset | open: the Icarus reset test that fails on any unknown output is not built yet (signoff/pending: logic_bench) |
| R8 | capacitance from sum to out beside unit 0 moves the range ratio | the schematic carries an estimated 0.3 fF; range_ratio row from the mismatch bench | not yet built: the extracted C(sum, out) needs the drawn slice (signoff/pending: slice_layout) |
| R9 | the frame-edge gap and over-range can spill charge | one scratch run of S1 (below) | not yet built: the recorded runs under docs/runs/ (signoff/pending: recorded_runs) |
| R10 | the slow, low-capacitance crossing takes FS past the linear range | not run | not yet built: the crossing runs (signoff/pending: recorded_runs) |
| R11 | the noise budget was inconsistent and short of terms | noise bench prints each term beside the total, as an estimate: sample, hand-over, reset, hold (C_s kT/C and buffer in az), buffer in flip | open: input_noise is met at tt, ss_cold and ff_cold (0.248-0.282 fC) and missed at ss_hot (0.318 fC) |
| R12 | the integrator's bandwidth was not budgeted | ota bench (gbw_mhz); the frame orders of R1 make the memory show in inl and mismatch | open: GBW 74 MHz at tt and 54 MHz at ss_hot against 100 / 75; inl_high at ss_hot is 1.23 % (docs/notes/ota-gbw-budget.md) |
| R13 | the phase rule contradicted the table | rtl/kniva_rotator.sv follows the table, with a dual-edge flip-flop where a phase moves on both clock edges; tests/test_rotator.py checks az break < trk break < fb make in every frame | closed for the RTL; the logic bench around the model is not built yet |
| R14 | the transistor-level rotator costs too much CI time | the function bench runs the 211 kit cells at every corner; inl, settle and mismatch run the RTL in d_cosim into the same drivers and say so; .ci/run prints its wall time | open: the function bench took 20-27 minutes a corner in the signoff run at 42e7662 against the 5 minutes aimed at (signoff/pending: function_bench_time); the transistor-level rotator also gave no figure at ss_cold there (signoff/pending: function_all) |

## Second review of the plan

| case | in short | run | status |
|---|---|---|---|
| S1 | a fast low-range pulse on a frame edge loses charge in the 6.25 ns input gap | scratch run at tt: a 5 pC triangle of 20 ns base centred on the edge at 1.4 us, low range: 4.70 pC over the two frames (6 % lost), `in` down to -0.59 V | open, listed in signoff/pending (edge_pulse_charge): the local ~1 ns input non-overlap and a gated row on total charge across a frame edge are not built |
| S2 | the noise figure omitted the amplifier noise frozen on the sum node when reset opens | noise bench: qn_reset_fc, .noise of the slice in reset integrated on the sum node and multiplied by the OTA's input capacitance, measured at 1 MHz on a copy of the OTA (cin_ff) | fixed: the term has its own line; it is small here (0.009-0.030 fC) because the pair sits in weak inversion and its input capacitance is 25-126 fF, not the 1.5 pF the case assumed |
