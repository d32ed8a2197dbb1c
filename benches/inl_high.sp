KNIVA high-range linearity bench: the whole channel, levels 0 to FS on every slice
* Eight levels from 0 to 0.4 pC on each slice in a fixed shuffled order (benches/frames.py),
* so that each slice's previous sample and each preceding frame vary (design review R1).
* Figures by benches/post.py inl_high: inl_pct (worst slice, least-squares line, % FS) and
* memory_pct (a zero after an own 0.9 FS against a zero after an own zero).
* The rotator runs as its RTL in d_cosim (Icarus), driving the same transistor phase
* drivers through kit buffers (benches/rotator_cosim.spice; design review R14); every
* analog block is transistors.
.param rng0=0 rng1=0 t_rng=1
.include $ROOT/benches/rotator_cosim.spice
.include $ROOT/cells/kniva_nov.spice
.include $ROOT/cells/kniva_slice.spice
.include $ROOT/cells/kniva_buffer.spice
.include $ROOT/cells/kniva_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/det_inl_high.inc
XDET in det_inl_high

.control
set num_threads=1
save v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid)
tran 0.1n 9.2u 0 2n
linearize v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid)
let vout = v(out)
let vsn = v(xdut.xbuf.sn)
let held1 = v(held1)
let held0 = v(held0)
let hrng = v(hrng)
let valid = v(valid)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vout vsn held1 held0 hrng valid
.endc
.end
