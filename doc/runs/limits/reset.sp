KNIVA limit run: rst_n asserted mid-run
* ==============================================================================
* reset.sp  rst_n low for two frames mid-run
* ==============================================================================
* The rotator runs as its RTL in d_cosim (benches/rotator_cosim.spice) into the
* slices' transistor phase drivers; every analog block is transistors, and signoff
* puts the extracted slice in place of kniva_slice.
* High range: zeros and 0.75 FS triangles calibrate every slice, then 0.5 FS a frame
* as a constant current; rst_n falls at tick 7.3 of frame 16 and rises two frames
* later, 18.75 ns before a tick 0, as after the first reset.
* The detector is a plain 2 pF capacitor, the sensor's, off the MIM corner (ADC load: MIM).

.param rng0=0 rng1=0 t_rng=1
.param t_rst_fall=3491.25n t_rst_rise=3781.25n t_clk_stop=1 t_clk_run=2
.include $ROOT/benches/rotator_cosim.spice
.include $ROOT/cells/kniva_nov.spice
.include $ROOT/cells/kniva_slice.spice
.include $ROOT/cells/kniva_buffer.spice
.include $ROOT/cells/kniva_channel.spice
.include $ROOT/doc/runs/limits/limits_fixture.spice
.include $ROOT/doc/runs/limits/det_reset.inc
XDET in det_reset

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.options klu

.control
set num_threads=1
save v(out) v(in) v(held1) v(held0) v(hrng) v(valid) v(xdut.smp0) v(xdut.smp1) v(xdut.smp2) v(xdut.smp3) v(xdut.rst0) v(xdut.rst1) v(xdut.rst2) v(xdut.rst3) v(xdut.grp0) v(xdut.grp1) v(xdut.grp2) v(xdut.grp3) v(xdut.trk0) v(xdut.trk1) v(xdut.trk2) v(xdut.trk3) v(xdut.az) v(xdut.fb)
tran 0.1n 5.81u 0 2n
linearize v(out) v(in) v(held1) v(held0) v(hrng) v(valid) v(xdut.smp0) v(xdut.smp1) v(xdut.smp2) v(xdut.smp3) v(xdut.rst0) v(xdut.rst1) v(xdut.rst2) v(xdut.rst3) v(xdut.grp0) v(xdut.grp1) v(xdut.grp2) v(xdut.grp3) v(xdut.trk0) v(xdut.trk1) v(xdut.trk2) v(xdut.trk3) v(xdut.az) v(xdut.fb)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out) v(in) v(held1) v(held0) v(hrng) v(valid) v(xdut.smp0) v(xdut.smp1) v(xdut.smp2) v(xdut.smp3) v(xdut.rst0) v(xdut.rst1) v(xdut.rst2) v(xdut.rst3) v(xdut.grp0) v(xdut.grp1) v(xdut.grp2) v(xdut.grp3) v(xdut.trk0) v(xdut.trk1) v(xdut.trk2) v(xdut.trk3) v(xdut.az) v(xdut.fb)
.endc
.end
