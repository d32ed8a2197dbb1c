KNIVA limit run: DC stream across frame edges
* ==============================================================================
* stream.sp  a constant current on both ranges
* ==============================================================================
* The rotator runs as its RTL in d_cosim (benches/rotator_cosim.spice) into the
* slices' transistor phase drivers; every analog block is transistors, and signoff
* puts the extracted slice in place of kniva_slice.
* Each range: zeros and 0.75 FS triangles calibrate every slice, then 0.5 FS a frame
* as a constant current for 12 frames (doc/runs/limits/limits.py).
* The detector is a plain 2 pF capacitor, the sensor's, off the MIM corner (ADC load: MIM).

.param rng0=0 rng1=1 t_rng=5500n
.param t_rst_fall=1 t_rst_rise=2 t_clk_stop=1 t_clk_run=2
.include $ROOT/benches/rotator_cosim.spice
.include $ROOT/cells/kniva_nov.spice
.include $ROOT/cells/kniva_slice.spice
.include $ROOT/cells/kniva_buffer.spice
.include $ROOT/cells/kniva_channel.spice
.include $ROOT/doc/runs/limits/limits_fixture.spice
.include $ROOT/doc/runs/limits/det_stream.inc
XDET in det_stream

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
* 0.25 ns and reltol 1e-4: at the benches' 2 ns and 1e-3 the frame-to-frame scatter of a
* constant current is about +-0.27 mV, mostly numerical (design review R29)
.options klu reltol=1e-4

.control
set num_threads=1
save v(out) v(in) v(held1) v(held0) v(hrng) v(valid)
tran 0.1n 11u 0 0.25n
linearize v(out) v(in) v(held1) v(held0) v(hrng) v(valid)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out) v(in) v(held1) v(held0) v(hrng) v(valid)
.endc
.end
