KNIVA supply bench
* ==============================================================================
* supply.sp  supply current, rotator as kit cells
* ==============================================================================
* The rotator here is the flow's routed sky130_fd_sc_hd netlist (make flow, with its clock
* tree and hold buffers) at transistor level, so that its clocked current is in idd_ma;
* benches/post.py supply counts the phase edges off the table (edges_off). Low range, so
* that grp moves too; reset, then frames 0-3.
* The detector is a plain 2 pF capacitor, the sensor's, off the MIM corner (ADC load: MIM).

.param rng0=1 rng1=1 t_rng=1
.include $ROOT/build/flow/kniva_rotator.spice
.include $ROOT/cells/kniva_nov.spice
.include $ROOT/cells/kniva_slice.spice
.include $ROOT/cells/kniva_buffer.spice
.include $ROOT/cells/kniva_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/clock_kit.spice
.include $ROOT/benches/det_supply.inc
XDET in det_supply

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
* KLU: the transient runs about a fifth faster with the drawn slices' parasitics
.options klu

.control
set num_threads=1
save i(vsup) v(xdut.smp0) v(xdut.smp1) v(xdut.smp2) v(xdut.smp3) v(xdut.rst0) v(xdut.rst1)
+ v(xdut.rst2) v(xdut.rst3) v(xdut.grp0) v(xdut.grp1) v(xdut.grp2) v(xdut.grp3) v(xdut.trk0)
+ v(xdut.trk1) v(xdut.trk2) v(xdut.trk3) v(xdut.az) v(xdut.fb) v(held1) v(held0) v(hrng)
+ v(valid)
tran 0.1n 1u 0 2n

* frames 1-3: every slice state three times
meas tran isup_avg avg i(vsup) from=400n to=1u
let idd_ma = -isup_avg*1000
echo "idd_ma = $&idd_ma"

linearize
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(xdut.smp0) v(xdut.smp1) v(xdut.smp2) v(xdut.smp3) v(xdut.rst0)
+ v(xdut.rst1) v(xdut.rst2) v(xdut.rst3) v(xdut.grp0) v(xdut.grp1) v(xdut.grp2) v(xdut.grp3)
+ v(xdut.trk0) v(xdut.trk1) v(xdut.trk2) v(xdut.trk3) v(xdut.az) v(xdut.fb) v(held1)
+ v(held0) v(hrng) v(valid)
.endc
.end
