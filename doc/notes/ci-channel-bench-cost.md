# Channel benches: a third of each run went to the rotator's output buffers

**Seen in:** the settle deck at tt (4.4 us of channel, rotator in d_cosim) took 181 s on one
core, about 41 s per simulated microsecond; at that rate the first cut's channel benches
(function, inl_high, inl_low, settle at four corners, mismatch at eight samples) come to
about 130 CPU-minutes before the supply bench, against 80 for the whole of CI.

**Cause:** measured on copies of that deck cut to 1.2 us (`rusage`, one run at a time):

| change                                             | analysis time | time points |
|----------------------------------------------------|---------------|-------------|
| as it was                                          | 33.2 s        | 5585        |
| the 22 kit buf_2 behind d_cosim's bridges removed   | 20.7 s        | 5403        |
| maximum step 5 ns instead of 2 ns                   | 31.6 s        | 5393        |
| trtol = 20                                         | 29.0 s        | 5585        |
| KLU                                                | 22.4 s        | 5403        |

The 88 transistors of the output buffers, which the bridges already drive with 100 ps edges,
cost as much as a third of the channel's evaluation. The time step is not set by truncation
error: 68 % of the points lie within 0.8 ns of a clock edge, where the clock's two kit
inverters and the bridges switch, so a longer maximum step or a looser trtol gains nothing.

**Fix:** benches/rotator_cosim.spice drives the phase lines straight from d_cosim's bridges
into the slices' own transistor drivers (kniva_drv, kniva_nov), which make the edges that reach
the switches. The schedules were cut to the frames that the figures need: inl 40 to 36 frames
(seven levels and a second zero on each slice) and settle 20 to 12, and the function bench runs
the RTL as well. The settle deck at the four corners then read the same figures within 0.3 %
(settle_pct 0.01728 % at tt, against 0.01733 %) in 71 s of wall time.

**Not taken:** mismatch parts of 17 frames (42 in all), the shortest run with every
predecessor case (exhaustive search). On the same eight draws gain_mismatch read 0.208 %
against 0.195 % with the 20-frame parts: the high range's memory at tt (0.05-0.11 % FS) enters
each sample's gain estimate, and the shorter part weighs the predecessors differently. The
20-frame parts stay (48 frames, 10 us). The draws themselves changed with the buffers removed,
since every transistor takes its own: the mismatch rows are not comparable sample by sample
with the first cut's.

**Seen again:** on the drawn, extracted slice `signoff run -j 7 signoff/kniva.toml` summed 69
CPU-minutes and the run of `.ci/run` at 57b240f took more than 40 minutes for `signoff run -j
2`, against 80 CPU-minutes for the whole of CI and 40 minutes for the run.

**Cause:** the clock's two kit inverters in the bench fixture still switched at every edge
of the 80 MHz clock in the decks where only d_cosim's input bridge listens to clk. The
function deck at tt made 11 481 time points with them and 9 138 with an ideal source on clk.

**Fix:** the fixture leaves clk to the deck: benches/clock_ideal.spice (an ideal pulse) for
the rotator in d_cosim, benches/clock_kit.spice (the pulse through the two kit inverters)
for the kit-cell rotator of the supply bench. The function deck at tt took 52 s against 75 s
(two runs side by side on one machine), and read gain_err_pct 0.7388 % against 0.7375 %. An
event clock (d_osc) straight into d_cosim made 4 519 points but stopped on time reversals in
the Icarus shim, since the analog solver steps back past the events that it had sent.
