KNIVA model bench, channel on transistors
* ==============================================================================
* channel.sp  the channel, the same frames as the model
* ==============================================================================
* Run by benches/model/model.tcl, which inlines every .include. The rotator runs as
* its RTL in d_cosim (benches/rotator_cosim.spice) into the slices' transistor
* phase drivers; every analog block is transistors, the slices drawn and extracted.
* The detector is a plain 2 pF capacitor, the sensor's, off the MIM corner (ADC load: MIM).
* 0.5 ns step and reltol 1e-4: at 2 ns the figure moved by a quarter of its margin
* (doc/runs/bench-accuracy.md).

.param rng0=1 rng1=0 t_rng=$TRNG
.include $HEADER
.include $NETLIST
.include $ROOT/benches/rotator_cosim.spice
.include $ROOT/cells/kniva_buffer.spice
.include $ROOT/cells/kniva_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/clock_ideal.spice
.include det_model.inc
XDET in det_model

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.options klu reltol=1e-4
.control
set num_threads=1
save v(out) v(held1) v(held0) v(hrng) v(valid)
tran 0.1n $TSTOP 0 0.5n
linearize v(out) v(held1) v(held0) v(hrng) v(valid)
let vout = v(out)
set wr_singlescale
set wr_vecnames
wrdata channel.txt vout v(held1) v(held0) v(hrng) v(valid)
.endc
.end
