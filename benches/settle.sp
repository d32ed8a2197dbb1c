KNIVA hold settling bench
* ==============================================================================
* settle.sp  held output settling, FS and zero alternating
* ==============================================================================
* The rotator runs as its RTL in d_cosim (benches/rotator_cosim.spice) into the
* slices' transistor phase drivers; every analog block is transistors.
* Each held output steps the whole span from the one before. High range in frames 4-11,
* low range in frames 12-17: rng rises in the middle of frame 9 and acts on each slice as
* it enters discharge. Frames 10, 12 and 14 end their full scale with a fast pulse at
* 160-180 ns, beside a held zero of the high, high and low range; the others are centred.
* The detector is a plain 2 pF capacitor, the sensor's, off the MIM corner (ADC load: MIM).

.param rng0=0 rng1=1 t_rng=2.1u
.include $ROOT/benches/rotator_cosim.spice
.include $ROOT/cells/kniva_nov.spice
.include $ROOT/cells/kniva_slice.spice
.include $ROOT/cells/kniva_buffer.spice
.include $ROOT/cells/kniva_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/clock_ideal.spice
.include $ROOT/benches/det_settle.inc
XDET in det_settle

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
* KLU: the transient runs about a fifth faster with the drawn slices' parasitics.
* 0.5 ns step and reltol 1e-4: at 2 ns the ff_hot figure read 2 % higher, a fifth of its
* margin (doc/runs/bench-accuracy.md).
.options klu reltol=1e-4

.control
set num_threads=1
save v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid) v(xdut.xbuf.vbpb)
tran 0.1n 4u 0 0.5n
linearize v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid) v(xdut.xbuf.vbpb)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid) v(xdut.xbuf.vbpb)
.endc
.end
