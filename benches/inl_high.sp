KNIVA high-range linearity bench
* ==============================================================================
* inl_high.sp  INL of every slice, high range
* ==============================================================================
* The rotator runs as its RTL in d_cosim (benches/rotator_cosim.spice) into the
* slices' transistor phase drivers; every analog block is transistors.
* Seven levels and a second zero on every slice, shuffled (benches/frames.py).
* The detector is a plain 2 pF capacitor, the sensor's, off the MIM corner (ADC load: MIM).

.param rng0=0 rng1=0 t_rng=1
.include $ROOT/benches/rotator_cosim.spice
.include $ROOT/cells/kniva_nov.spice
.include $ROOT/cells/kniva_slice.spice
.include $ROOT/cells/kniva_buffer.spice
.include $ROOT/cells/kniva_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/clock_ideal.spice
.include $ROOT/benches/det_inl_high.inc
XDET in det_inl_high

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
* KLU: the transient runs about a fifth faster with the drawn slices' parasitics
.options klu

.control
set num_threads=1
save v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid)
tran 0.1n 7.6u 0 2n
linearize v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid)
.endc
.end
