KNIVA hold settling bench: the whole channel, full scale and zero frames alternating
* High range, FS then zero frames alternating (benches/frames.py), so that every held output
* is the largest step from the one before. Figures by benches/post.py settle: settle_pct, the
* held output from 120 ns into hold to its end against its value at the end (% of 0.8 V),
* and az_residual_uv, the difference on sn at the end of az after FS and after zero frames
* (design review R5).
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
.include $ROOT/benches/det_settle.inc
XDET in det_settle

.control
set num_threads=1
save v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid)
tran 0.1n 4.4u 0 2n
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
