.. ==========================================================================================
.. design_review.rst  KNIVA design review: cases, fixes, coverage
.. ==========================================================================================

KNIVA design review
===================

1. Cases
--------

The plan was reviewed before any circuit existed (R1 to R14), again through two cases of a
second review (S1, S2), then on the first cut's netlists and its signoff run (R15 to R22),
and then on the built design, its crossing runs and a fifth corner (R23 to R33; R34 to R36
belong to the range mode, beyond the specification, and are not in this table). The table gives each failing case, its severity, the fix or the reason for none, what
covers it, and where it stands. Severity is high for a case that breaks a row or the channel's
function, medium for one that costs a row its margin or CI its time, low for one that only a
record shows. The channel's figures are on the drawn slice, extracted with capacitance only,
from the signoff run named in the README's table of results unless another run is named;
block figures (ron, ota, stability, noise) are on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 22 18

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - R1
     - The low-range group emptied only through rst and both range switches (tau 52 ns
       against a 144 ns window): 6.5 % of each low-range sample stayed in the next one.
     - high
     - grp takes the group out of the loop in D ticks 0 to 8.5 and empties it into vref
       through its shunt switches; it rejoins at zero charge while rst holds the loop.
     - inl_low and mismatch (a zero after a loaded sample on every slice; memory_pct)
     - closed
   * - R2
     - The range series switches (2 kohm with the 7.5 pF group) put a pole near 36-39 MHz
       in the low-range loop: 40-48 deg of margin.
     - high
     - Ron(xt-sum) + Ron(xb-out) <= 200 ohm at ss_cold over 0.43-1.40 V.
     - ron_series row; stability bench, low range in sample and hold at three outputs
     - closed
   * - R3
     - Standard-Vt gates go open near 1 V at 1.62 V on the slow corners.
     - high
     - lvt devices in every gate that passes 0.43-1.40 V.
     - ron_* rows at ss_cold
     - closed
   * - R4
     - A standard pfet pair leaves its tail 0.07-0.17 V at ss_cold.
     - high
     - pfet_01v8_lvt pair with its well on the common source.
     - tail_headroom row (0.487 V at ss_cold)
     - closed
   * - R5
     - The buffer was budgeted on the flip step, not on the az step back to vref.
     - medium
     - Buffer speed budgeted on the az step; the settle bench prints the az residual.
     - hold_settling; settle.az_residual_uv
     - open: 141-400 uV on sn against the 80 uV aim; the bus precharge is not built
       (the high range settles to 0.0027-0.0102 % FS with it; the low range misses, see R16)
   * - R6
     - In sample, hold and flip .op parks each OTA on a rail, so margin and noise describe
       a saturated amplifier.
     - medium
     - Bench fixture of 1 Gohm (noisy=0) and a DC term across each feedback capacitor; the
       deck prints every output at its operating point and fails outside 0.40-1.40 V.
     - stability and noise benches
     - closed
   * - R7
     - In reset az and fb were open, so sn and bus floated.
     - medium
     - az and fb closed while rst_n is low.
     - tests/test_rotator.py (reset values); supply_edges (reset levels of the kit-cell
       rotator); logic_reset (the reset test in Icarus); logic_bench (rst_n mid-run)
     - closed: 0 unknown outputs, 0 failures
   * - R8
     - Capacitance from sum to out beside unit 0 adds to Cf on both ranges (-0.19 % of the
       ratio per fF).
     - medium
     - C(sum, out) <= 0.5 fF beside unit 0 in the layout.
     - range_ratio; the drawn slice's own row (signoff/slice.toml)
     - open: 0.51 fF extracted beside unit 0 against 0.5 fF (signoff/pending,
       budget_sum_out); the drawn slice's ratio row and range_ratio are met
   * - R9
     - A fast pulse on a frame edge, 10x over-range or a stopped clock takes `in` below
       about -0.3 V, and charge leaks into other slices.
     - medium
     - Limits recorded; a local ~1 ns input non-overlap comes with the range comparator.
     - doc/runs/limits.md (`make limits`, extracted slice, tt)
     - open: a constant current, a clock stop and rst_n mid-run keep every charge; 5 pC in
       20 ns on an edge loses 4 % (`in` -0.61 V), and 2x or 10x full scale reads 1.5 FS with
       valid high and spills into the next frame (signoff/pending: edge_pulse_charge,
       overload_spill)
   * - R10
     - Slow, cold and low-capacitance: full scale reaches 1.37 V, past a linear range sized
       for 0.2 V Vdsat.
     - medium
     - Linear range 0.43-1.40 V at 1.62 V, load Vdsat <= 0.12 V.
     - crossing runs under doc/runs/
     - open: at this crossing inl_high reads 0.026 % FS but buffer_stability 56.3 deg; at
       ff, 85 C, 1.62 V inl_high, hold_settling and input_noise miss (doc/runs/crossings.md,
       signoff/pending crossing_*); the crossing runs predate the buffer's reference filter
   * - R11
     - The noise budget missed the handed-over, C_s and flip terms.
     - medium
     - Budget restated; the noise bench prints each term beside the total, as an estimate.
     - input_noise
     - closed: 0.236-0.283 fC over the corners (estimate)
   * - R12
     - At 50 MHz GBW the sum node is 1 mV off vref at the frame edge, and 0.5 % FS passes
       into the next frame.
     - high
     - Integrator GBW budget (100 MHz, 75 MHz at ss_hot); restated on the loop by R15.
     - inl_high, memory_pct
     - closed: see R15
   * - R13
     - The phase rule and the table disagreed on az's edge.
     - medium
     - Edges on either clock edge; non-overlapping phases at least half a tick apart.
     - tests/test_rotator.py; supply_edges; logic_bench (every rule at every edge)
     - closed for the RTL, the routed netlist at tt and its slack at the slow and fast corners
   * - R14
     - 580 frames of a transistor-level rotator would take 100-290 CPU-minutes.
     - medium
     - The channel benches run the RTL in d_cosim; the kit-cell rotator only in the supply
       bench (R18, R20).
     - every channel deck's header; .ci/run's wall time
     - closed
   * - R15
     - At ss_hot the high-range sample loop crosses at 6.8 MHz: inl_high 1.23-1.27 % FS,
       memory up to 1.9 %.
     - high
     - Sample loop >= 16 MHz at every corner with pm >= 60 deg everywhere (R19).
     - inl_high, function_all, stability
     - closed: inl_high 0.016-0.038 % FS on the extracted slice after each slice got its own
       bias line (doc/notes/bias-line-shared-slices.md)
   * - R16
     - hold_settling 0.0194 % at ff_cold before extraction, against 0.025.
     - medium
     - 0.0125 % at every corner on the schematic before the slice is drawn.
     - hold_settling, on both ranges since the model bench found the low-range case
     - open: the high range reads 0.0027-0.0102 % FS; on the low range a slewing integrator
       kicked vref into `out` (fixed by the buffer's own 1 us reference filter) and reaches
       `out` through the output switch's 6.46 fF from `o` to `bus`: 0.0303 % FS at ss_cold,
       three attempts (doc/notes/buffer-reference-kick.md, signoff/pending)
   * - R17
     - The kit-cell rotator skipped a tick at ff_cold and presented the wrong slice at
       ss_cold: clock and release race.
     - high
     - Find the race on the inner nets and remove it; the flow's slack rows time the routed
       rotator at the slow and fast corners.
     - flow_setup, flow_hold; recorded runs at ss_cold and ff_cold
     - closed: the ss_cold failure was the trapezoidal integration, not a race; 0 edges off
       over 12 frames at ss_cold and ff_cold on the Yosys and the routed netlist
       (doc/runs/rotator-kit-12frames.md); setup slack 0.138 ns slow, hold 0.141 ns fast
   * - R18
     - The function bench with the kit-cell rotator took 20-27 minutes a corner.
     - medium
     - The function bench runs the RTL in d_cosim at every corner.
     - function bench run times
     - closed: 40 s a corner at the most in the CI run (doc/runs/signoff-j2.md)
   * - R19
     - One Miller capacitor cannot give the 16 MHz sample loop with the margin, noise and
       current rows.
     - high
     - Compensation that follows the configuration; gm1 through gm/Id before current.
     - stability, noise, supply_current
     - closed: kniva_ccsw adds 3.5 pF in reset and on the low range; pm_int_deg
       65.4-75.4, input_noise 0.283 fC at ss_hot, supply 3.384 mA
   * - R20
     - With the RTL in d_cosim the supply row loses the logic's current (about 0.1 mA).
     - medium
     - A supply bench at tt with the rotator as kit cells, its phase edges counted against
       the table.
     - supply_current, supply_edges
     - closed: the supply bench runs the flow's routed netlist (clock tree of clkbuf_8, hold
       buffers): 3.384 mA, 0 edges off (doc/notes/flow-clock-tree-supply.md)
   * - R21
     - The settle residue is the shared bias line's kick, not the buffer's speed.
     - medium
     - Own bias branch for the buffer; the integrators' diode scaled with their load; the
       settle bench prints the buffer bias's movement.
     - hold_settling; settle.buf_bias_move_uv
     - closed: the buffer has its own branch (its line moves 56-143 uV from 120 to 200 ns),
       and each slice its own line (kniva_bias)
   * - R22
     - CI took 375 CPU-minutes and failed on time-outs.
     - high
     - 80 CPU-minutes for the whole of CI; every bench run under 5 minutes on one core (the
       supply bench under 15); `signoff run -j 2`.
     - .ci/run (signoff run -j 2, wall time printed); doc/runs/signoff-j2.md
     - closed: `.ci/run` at 3faf067 took 38 min 56 s and 70.3 CPU-minutes (user and system,
       measured), `signoff run -j 2` 35 min 8 s for kniva.toml and 68 s for slice.toml, every
       run under 5 minutes (supply 7 min 23 s, under its 15), every time-out at least three
       times its slowest run (doc/runs/signoff-j2.md)
   * - S1
     - A 5 pC, 20 ns low-range pulse centred on a frame edge loses charge: 4.60 pC over the
       two frames at tt, 4 % lost, `in` down to -0.61 V (extracted slice).
     - medium
     - A local ~1 ns input non-overlap and a gated row on the charge across a frame edge.
     - doc/runs/limits.md; signoff/pending: edge_pulse_charge
     - open
   * - S2
     - The noise estimate left out the amplifier noise frozen on the sum node when reset
       opens.
     - medium
     - A .noise run in reset, integrated on the sum node and multiplied by the OTA's
       measured input capacitance (qn_reset_fc).
     - input_noise
     - closed: 0.009-0.030 fC, since the pair's input capacitance is 25-126 fF
