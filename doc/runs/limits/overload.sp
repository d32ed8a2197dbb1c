KNIVA limit run: 2x and 10x full scale, then zeros
* ==============================================================================
* overload.sp  one overloaded frame on each range, then zeros
* ==============================================================================
* The rotator runs as its RTL in d_cosim (benches/rotator_cosim.spice) into the
* slices' transistor phase drivers; every analog block is transistors, and signoff
* puts the extracted slice in place of kniva_slice.
* 2 FS and 10 FS in one mid-frame triangle on each range, each followed by zero
* frames; the slices' sum and output nodes show the overload.
* The detector is a plain 2 pF capacitor, the sensor's, off the MIM corner (ADC load: MIM).

.param rng0=0 rng1=1 t_rng=5500n
.param t_rst_fall=1 t_rst_rise=2 t_clk_stop=1 t_clk_run=2
.include $ROOT/benches/rotator_cosim.spice
.include $ROOT/cells/kniva_nov.spice
.include $ROOT/cells/kniva_slice.spice
.include $ROOT/cells/kniva_buffer.spice
.include $ROOT/cells/kniva_channel.spice
.include $ROOT/doc/runs/limits/limits_fixture.spice
.include $ROOT/doc/runs/limits/det_overload.inc
XDET in det_overload

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.options klu

.control
set num_threads=1
save v(out) v(in) v(held1) v(held0) v(hrng) v(valid) v(xdut.xs0.sum) v(xdut.xs1.sum) v(xdut.xs2.sum) v(xdut.xs3.sum) v(xdut.xs0.o) v(xdut.xs1.o) v(xdut.xs2.o) v(xdut.xs3.o)
tran 0.1n 11u 0 2n
let sum0 = v(xdut.xs0.sum)
let sum1 = v(xdut.xs1.sum)
let sum2 = v(xdut.xs2.sum)
let sum3 = v(xdut.xs3.sum)
let o0 = v(xdut.xs0.o)
let o1 = v(xdut.xs1.o)
let o2 = v(xdut.xs2.o)
let o3 = v(xdut.xs3.o)
linearize v(out) v(in) v(held1) v(held0) v(hrng) v(valid) sum0 sum1 sum2 sum3 o0 o1 o2 o3
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out) v(in) v(held1) v(held0) v(hrng) v(valid) sum0 sum1 sum2 sum3 o0 o1 o2 o3
.endc
.end
