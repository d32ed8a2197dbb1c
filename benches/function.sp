KNIVA function bench: the whole channel on transistors, rotator as its synthesised kit cells
* The channel runs from reset through 4 warm-up frames and 8 high-range frames in which
* each slice takes 0.3 pC once and 0 pC once (schedule in benches/frames.py). Figures:
* gain_err_pct (from the held outputs, by benches/post.py function) and idd_ma, the mean
* supply current (analog and digital) over frames 4 to 11. The rotator here is its
* synthesised netlist of sky130_fd_sc_hd cells at transistor level, at every corner.
.param rng0=0 rng1=0 t_rng=1
.include $ROOT/build/rotator/kniva_rotator.spice
.include $ROOT/cells/kniva_nov.spice
.include $ROOT/cells/kniva_slice.spice
.include $ROOT/cells/kniva_buffer.spice
.include $ROOT/cells/kniva_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/det_function.inc
XDET in det_function

.control
set num_threads=1
save v(out) v(xdut.xbuf.sn) v(held1) v(held0) v(hrng) v(valid) i(vsup)
tran 0.1n 2.8u 0 2n
meas tran isup_avg avg i(vsup) from=1.0u to=2.6u
let idd_ma = -isup_avg*1000
echo "idd_ma = $&idd_ma"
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
