KNIVA mismatch bench
* ==============================================================================
* mismatch.sp  gain, ratio and offset of the four slices
* ==============================================================================
* The rotator runs as its RTL in d_cosim (benches/rotator_cosim.spice) into the
* slices' transistor phase drivers; every analog block is transistors.
* High range in frames 4-20, low range in frames 25-41 of one transient: rng rises in the
* middle of frame 20 and acts on each slice as it enters discharge.
* The detector is a plain 2 pF capacitor, the sensor's, off the MIM corner (ADC load: MIM).

.param rng0=0 rng1=1 t_rng=4.3u
.include $ROOT/benches/rotator_cosim.spice
.include $ROOT/cells/kniva_nov.spice
.include $ROOT/cells/kniva_slice.spice
.include $ROOT/cells/kniva_buffer.spice
.include $ROOT/cells/kniva_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/clock_ideal.spice
.include $ROOT/benches/det_mismatch.inc
XDET in det_mismatch

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
* KLU: the transient runs about a fifth faster with the drawn slices' parasitics
.options klu

.control
set num_threads=1
save v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid)
tran 0.1n 8.8u 0 2n
linearize v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid)
.endc
.end
