KNIVA mismatch bench: gain, range ratio and offset of the four integrators, both ranges
* Zero and 0.9 FS on every slice, each level with both a zero and a 0.9 FS predecessor, its
* own and the frame before (benches/frames.py; design review R1, R5), first on the high
* range, then, after the channel is reset again, on the low range. signoff runs it with a
* fixed-seed mismatch draw per sample; one run is one sample and keeps its draw across the
* reset. Figures by benches/post.py mismatch: gain_spread_pct, ratio_err_pct,
* offset_spread_mv and memory_pct.
* The rotator runs as its RTL in d_cosim (Icarus), driving the same transistor phase
* drivers through kit buffers (benches/rotator_cosim.spice; design review R14); every
* analog block is transistors.
* The two schedules drive `in` through one bench-only current-controlled source each, whose
* gain (rng_level or 1 - rng_level) picks the range's schedule.
.param rng_level=0
.include $ROOT/benches/rotator_cosim.spice
.include $ROOT/cells/kniva_nov.spice
.include $ROOT/cells/kniva_slice.spice
.include $ROOT/cells/kniva_buffer.spice
.include $ROOT/cells/kniva_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/det_mismatch_high.inc
.include $ROOT/benches/det_mismatch_low.inc
XDETH dh det_mismatch_high
XDETL dl det_mismatch_low
VDH dh 0 0
VDL dl 0 0
FDH 0 in VDH {1-rng_level}
FDL 0 in VDL {rng_level}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid)
tran 0.1n 7.6u 0 2n
linearize v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid)
let vout = v(out)
let vsn = v(xdut.xbuf.sn)
let held1 = v(held1)
let held0 = v(held0)
let hrng = v(hrng)
let valid = v(valid)
wrdata wave_high.txt vout vsn held1 held0 hrng valid
alterparam rng_level=1
reset
save v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid)
tran 0.1n 7.6u 0 2n
linearize v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid)
let vout = v(out)
let vsn = v(xdut.xbuf.sn)
let held1 = v(held1)
let held0 = v(held0)
let hrng = v(hrng)
let valid = v(valid)
wrdata wave_low.txt vout vsn held1 held0 hrng valid
.endc
.end
