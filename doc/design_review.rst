.. ==========================================================================================
.. design_review.rst  KNIVA design review: cases, fixes, coverage
.. ==========================================================================================

KNIVA design review
===================

1. Cases
--------

The plan was reviewed before any circuit existed (R1 to R14), again through two cases of a
second review (S1, S2), then on the first cut's netlists and its signoff run (R15 to R22),
and then on the built design, its crossing runs and a fifth corner (R23 to R33, R37, R38; R34 to
R36 belong to the range mode, beyond the specification, and are not in this table). The table
gives each failing case, its severity, the fix or the reason for none, what covers it, and where it stands. Severity is high for a case that breaks a row or the channel's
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
     - open: 25-329 uV on sn over the five corners against the 80 uV aim; the bus
       precharge is not built; hold_settling is met with it (R16)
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
     - closed: inl_high 0.027-0.094 % FS on the extracted slice at the five corners, after
       each slice got its own bias line (doc/notes/bias-line-shared-slices.md) and the
       integrator's mirror widened (R37)
   * - R16
     - hold_settling 0.0194 % at ff_cold before extraction, against 0.025.
     - medium
     - 0.0125 % at every corner on the schematic before the slice is drawn.
     - hold_settling, on both ranges since the model bench found the low-range case
     - closed on the extracted slice: 0.0035-0.0164 % FS over the five corners, late
       aggressors included, after the buffer's own reference filter, the output T-switch (R23)
       and the buffer's split bias lines (R33); the 0.0125 % schematic aim is missed at ff_hot
       (0.016 %)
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
     - closed: 50 s a corner at the most in the CI run (doc/runs/signoff-j2.md)
   * - R19
     - One Miller capacitor cannot give the 16 MHz sample loop with the margin, noise and
       current rows.
     - high
     - Compensation that follows the configuration; gm1 through gm/Id before current.
     - stability, noise, supply_current
     - closed: kniva_ccsw adds 3.5 pF in reset and on the low range; pm_int_deg
       64.5-73.8, input_noise 0.282 fC at ss_hot (R37), supply 3.388 mA
   * - R20
     - With the RTL in d_cosim the supply row loses the logic's current (about 0.1 mA).
     - medium
     - A supply bench at tt with the rotator as kit cells, its phase edges counted against
       the table.
     - supply_current, supply_edges
     - closed: the supply bench runs the flow's routed netlist (clock tree of clkbuf_8, hold
       buffers): 3.388 mA, 0 edges off (doc/notes/flow-clock-tree-supply.md)
   * - R21
     - The settle residue is the shared bias line's kick, not the buffer's speed.
     - medium
     - Own bias branch for the buffer; the integrators' diode scaled with their load; the
       settle bench prints the buffer bias's movement.
     - hold_settling; settle.buf_bias_move_uv
     - closed: the buffer has its own branch (its tail line moves 61-144 uV from 120 to 200 ns),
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
   * - R23
     - The held output picked up a slewing slice through the 6.46 fF from `o` to `bus` of its
       open output gate: hold_settling 0.0303 % FS at ss_cold, and 0.0297 % at tt with a fast
       pulse late in the sampling frame, which the centred pulses hid.
     - high
     - A T-switch on the output (two lvt gates of 24/48 um in series, the middle node held at
       vref by a 2 um nfet while open); the slice redrawn; the settle bench gains late
       aggressors (frames 10, 12 and 14 end their full scale in 20 ns at 160-180 ns, beside a
       held zero of either range).
     - hold_settling at every corner on the extracted slice, late and centred; ron_mux;
       slice.toml
     - closed: C(o, bus) 0.053 fF extracted; hold_settling met at every corner and crossing;
       the T-switch's break later cost inl_high at the hot corners (R33,
       doc/notes/buffer-flip-az-conduction.md)
   * - R24
     - The fast, hot corner at 1.62 V (passives low) was not among the locked corners and
       missed inl_high, hold_settling and input_noise there.
     - high
     - A fifth locked corner, ff_hot; the OTA's gain at the top of the swing there.
     - every row at ff_hot, in kniva.toml and slice.toml
     - open: the corner is run; every row but model_agreement (0.146 % FS, in
       signoff/pending) is met there; the OTA's gain at the top of the swing (66.5 dB at
       1.40 V) belongs to the integrator at ff_hot
   * - R25
     - The bench detector was a kit MIM, so it shrank with Cf at the cap-low corners.
     - medium
     - A plain 2 pF capacitor in every bench, limit runs and crossings included; the ADC load
       stays a kit MIM; each bench's header says so.
     - every row at every corner
     - closed
   * - R26
     - The buffer kept 56.3 and 58.4 deg at ss, 1.62 V with the passives low.
     - medium
     - Margin rather than a tracking zero: Cc 1.27 to 1.70 pF, Rz 0.5/6 to 0.5/7, and a stage-1
       mirror twice as wide, since the larger Cc alone slowed the flip loop at ff, 85 C
       (doc/notes/buffer-margin-low-passives.md, doc/notes/buffer-mirror-triode-hot.md).
     - buffer_stability; the crossing run
     - closed: 63.8 and 65.0 deg at the low-passives crossings (doc/runs/crossings.md)
   * - R27
     - The noise bench hung every case on one bias line, whose gate load filtered its noise.
     - medium
     - A bias line a case in the noise bench (the stability bench had one already).
     - input_noise at every corner and crossing
     - closed as a bench fix; the figures it raised are met since R37
   * - R28
     - Offset spread is met by the draw, not by the design (7.3 % of channels over 30 mV at
       a sigma of 1.1 mV).
     - medium
     - Pair and mirror area, or the handover's share removed; a 64-seed run outside CI.
     - offset_spread; the 64-seed run
     - open: the next stage of the design (signoff/pending budget_offset)
   * - R29
     - Some channel figures were of the size of the simulator's error.
     - medium
     - Each channel bench's worst corner at a quarter of its step and reltol 1e-4, recorded;
       finer in CI where a figure moves by more than a tenth of its margin.
     - doc/runs/bench-accuracy.md
     - closed: the model bench (a quarter of its margin) and the settle bench (a fifth, at
       ff_hot) run at 0.5 ns and reltol 1e-4 in CI; the limit runs' DC stream at 0.25 ns
       reads each frame within 0.052 % FS, not 0.078
   * - R30
     - Only the slice is drawn and extracted.
     - medium
     - The buffer, bias and top level drawn and extracted.
     - configurations of kind analog for each drawn leaf
     - open: a later stage
   * - R31
     - A chip integrator cannot take the channel as it is (no LEF, pins, blackbox, SI model
       files).
     - medium
     - The integrator's views built by `make`.
     - `make` on a fresh clone
     - open: a later stage; the slice's drawn size in the documents is now the drawn one
   * - R32
     - Five corners and finer steps did not fit the CI budget as they stood.
     - medium
     - The stability bench's operating points by source stepping and `alter` in place of
       `reset` (about 120 s to 35 s a corner); the planted buffer fault judged on a
       typical-only model row; finer steps only where R29 asks.
     - .ci/run; doc/runs/signoff-j2.md
     - open: `.ci/run` at 4161ae8 took 42 min 56 s and 81.5 CPU-minutes, `signoff run -j 2`
       39 min 0 s for kniva.toml; at 7155ab7 48 min 27 s and 90.9 CPU-minutes; at 7d22423
       39 min 49 s and 74.6 CPU-minutes, 35 min 48 s for kniva.toml; at 4b8cefd 43 min 1 s
       and 81.8 CPU-minutes, 39 min 49 s for kniva.toml; run for run the
       benches cost what 1252d13's did on this machine the same hour
       (doc/runs/signoff-j2.md; signoff/pending ci_budget)
   * - R33
     - At ff_hot the fixes move noise and loop speed the wrong way; the buffer's az residual
       reads 1.04 mV there, and sn falls below ground at the flip.
     - high
     - The buffer's residual traced and fixed: the flip kicked its shared bias line and its
       cascode gate, so the loads have their own line (kniva_bufota); the charge lost on sn
       below ground went through the off lvt az nmos, which is now standard Vt, and the trk
       driver's fast break, now slower.
     - hold_settling, inl_high and integrator_stability at ff_hot; settle.sn_min_v and
       az_residual_uv; stability.fu_sample_hi_mhz
     - open: az residual 153 uV at ff_hot (1035 before); sn still 0.18-0.45 V below ground
       (signoff/pending flip_sn_below_ground); noise is met (R37); the sample loop (11.7 MHz)
       at ff_hot belongs to the integrator's next stage
   * - R37
     - Input noise over 0.3 fC at 85 C on every process and both supplies.
     - high
     - Tail gates filtered; cascode-gate references quieted; smaller Rz; wider mirror.
     - input_noise, input_noise_hot (terms referred by the measured Cf)
     - closed: 0.292 fC worst (schematic)
   * - R38
     - Nothing bounded rst_n after power-up; valid counts frames, so it rose on unsettled
       samples.
     - medium
     - Datasheet 3.2 and pin table: rst_n low 15 us after supplies, vref and ibias.
     - power-up run, doc/runs/startup.md
     - closed: every corner settled at 15 us
