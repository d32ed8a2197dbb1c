KNIVA limit run: 2 us clock stop
* ==============================================================================
* clockstop.sp  the clock held low for 2 us mid-run
* ==============================================================================
* The rotator runs as its RTL in d_cosim (benches/rotator_cosim.spice) into the
* slices' transistor phase drivers; every analog block is transistors, and signoff
* puts the extracted slice in place of kniva_slice.
* High range: zeros and 0.75 FS triangles calibrate every slice, then 0.05 FS a frame
* as a constant current; clk is held low for 160 ticks after tick 12.5 of frame 16.
* The detector is a plain 2 pF capacitor, the sensor's, off the MIM corner (ADC load: MIM).

.param rng0=0 rng1=0 t_rng=1
.param t_rst_fall=1 t_rst_rise=2 t_clk_stop=3557.75n t_clk_run=5557.75n
.include $ROOT/benches/rotator_cosim.spice
.include $ROOT/cells/kniva_nov.spice
.include $ROOT/cells/kniva_slice.spice
.include $ROOT/cells/kniva_buffer.spice
.include $ROOT/cells/kniva_channel.spice
.include $ROOT/doc/runs/limits/limits_fixture.spice
.include $ROOT/doc/runs/limits/det_clockstop.inc
XDET in det_clockstop

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.options klu

.control
set num_threads=1
save v(out) v(in) v(held1) v(held0) v(hrng) v(valid)
tran 0.1n 7.81u 0 2n
linearize v(out) v(in) v(held1) v(held0) v(hrng) v(valid)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out) v(in) v(held1) v(held0) v(hrng) v(valid)
.endc
.end
