KNIVA mismatch bench: gain, range ratio and offset of the four integrators, both ranges
* One transient: zero and 0.9 FS on every slice, each level with both a zero and a 0.9 FS
* predecessor, its own and the frame before (benches/frames.py; design review R1, R5), first
* on the high range (frames 4-23), then on the low range (frames 28-47): the range pin rises
* in the middle of frame 23 and acts on each slice as it enters discharge, two frames before
* it samples. signoff runs it with a fixed-seed mismatch draw per sample. Figures by
* benches/post.py mismatch: gain_spread_pct, ratio_err_pct, offset_spread_mv and memory_pct.
* The rotator runs as its RTL in d_cosim (Icarus), driving the same transistor phase
* drivers through kit buffers (benches/rotator_cosim.spice; design review R14); every
* analog block is transistors.
.param rng0=0 rng1=1 t_rng=4.9u
.include $ROOT/benches/rotator_cosim.spice
.include $ROOT/cells/kniva_nov.spice
.include $ROOT/cells/kniva_slice.spice
.include $ROOT/cells/kniva_buffer.spice
.include $ROOT/cells/kniva_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/det_mismatch.inc
XDET in det_mismatch

.control
set num_threads=1
save v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid)
tran 0.1n 10u 0 2n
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
