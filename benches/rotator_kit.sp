KNIVA rotator kit-cell bench
* ==============================================================================
* rotator_kit.sp  synthesised rotator alone, 12 frames
* ==============================================================================
* Runs outside CI (doc/runs/rotator-kit-12frames.md). The rotator is its
* synthesised sky130_fd_sc_hd netlist at transistor level; each phase line drives
* the switch driver that it drives in the channel, and benches/post.py rotator_kit
* counts its edges against the phase table. Low range, so that grp moves too.

.include $ROOT/build/rotator/kniva_rotator.spice

* ------------------------------------------------------------------------------
* supply and inputs
* ------------------------------------------------------------------------------
Vsup   vdd      0  {vdd}
Rddd   vdd      vddd  0.5
Rdda   vdd      vdda  0.5

* clock and reset as in the channel fixture: rst_n rises at 181.25 ns, so frame 0
* tick 0 is the rising clock edge at 200 ns
Vclk   clk_src  0  PULSE(0 {vdd} 0 100p 100p 6.15n 12.5n)
Xclk1  clk_src  0 0 vddd vddd clk_b  sky130_fd_sc_hd__inv_2
Xclk2  clk_b    0 0 vddd vddd clk    sky130_fd_sc_hd__inv_4
Vrst   rst_src  0  PWL(0 0 181.2n 0 181.3n {vdd})
Xrst1  rst_src  0 0 vddd vddd rst_b  sky130_fd_sc_hd__inv_1
Xrst2  rst_b    0 0 vddd vddd rst_n  sky130_fd_sc_hd__inv_1
Vrng   rng_src  0  {vdd}
Xrng1  rng_src  0 0 vddd vddd rng_b  sky130_fd_sc_hd__inv_1
Xrng2  rng_b    0 0 vddd vddd rng    sky130_fd_sc_hd__inv_1

XDUT clk rst_n rng smp0 smp1 smp2 smp3 rst0 rst1 rst2 rst3 grp0 grp1 grp2 grp3
+ trk0 trk1 trk2 trk3 az fb held1 held0 hrng valid vddd 0 kniva_rotator

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------
* switch drivers as sized in the slice and the buffer; grp drives the range
* group's non-overlap pair (kniva_nov), of which the driver is the input load
XLS0   smp0  ls0  ls0b  vdda 0  kniva_drv  wn=2 wp=4
XLS1   smp1  ls1  ls1b  vdda 0  kniva_drv  wn=2 wp=4
XLS2   smp2  ls2  ls2b  vdda 0  kniva_drv  wn=2 wp=4
XLS3   smp3  ls3  ls3b  vdda 0  kniva_drv  wn=2 wp=4
XLR0   rst0  lr0  lr0b  vdda 0  kniva_drv  wn=1 wp=2
XLR1   rst1  lr1  lr1b  vdda 0  kniva_drv  wn=1 wp=2
XLR2   rst2  lr2  lr2b  vdda 0  kniva_drv  wn=1 wp=2
XLR3   rst3  lr3  lr3b  vdda 0  kniva_drv  wn=1 wp=2
XLG0   grp0  lg0  lg0b  vdda 0  kniva_drv  wn=2 wp=4
XLG1   grp1  lg1  lg1b  vdda 0  kniva_drv  wn=2 wp=4
XLG2   grp2  lg2  lg2b  vdda 0  kniva_drv  wn=2 wp=4
XLG3   grp3  lg3  lg3b  vdda 0  kniva_drv  wn=2 wp=4
XLT0   trk0  lt0  lt0b  vdda 0  kniva_drv  wn=1 wp=2
XLT1   trk1  lt1  lt1b  vdda 0  kniva_drv  wn=1 wp=2
XLT2   trk2  lt2  lt2b  vdda 0  kniva_drv  wn=1 wp=2
XLT3   trk3  lt3  lt3b  vdda 0  kniva_drv  wn=1 wp=2
XLAZ   az    laz  lazb  vdda 0  kniva_drv  wn=1 wp=2
XLFB   fb    lfb  lfbb  vdda 0  kniva_drv  wn=2 wp=4
XLH1   held1 0 0 vddd vddd held1_b sky130_fd_sc_hd__inv_1
XLH0   held0 0 0 vddd vddd held0_b sky130_fd_sc_hd__inv_1
XLHR   hrng  0 0 vddd vddd hrng_b  sky130_fd_sc_hd__inv_1
XLV    valid 0 0 vddd vddd valid_b sky130_fd_sc_hd__inv_1

* wire to each phase line's slice (estimate: not drawn yet)
Cw0    smp0  0 20f
Cw1    smp1  0 20f
Cw2    smp2  0 20f
Cw3    smp3  0 20f
Cw4    rst0  0 20f
Cw5    rst1  0 20f
Cw6    rst2  0 20f
Cw7    rst3  0 20f
Cw8    grp0  0 20f
Cw9    grp1  0 20f
Cw10   grp2  0 20f
Cw11   grp3  0 20f
Cw12   trk0  0 20f
Cw13   trk1  0 20f
Cw14   trk2  0 20f
Cw15   trk3  0 20f
Cw16   az    0 20f
Cw17   fb    0 20f

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
* Reset, then frames 0-11 (to 2.6 us). The maximum step is 1 ns; the step shrinks
* at every clock edge, and the waves are linearised at 0.1 ns for the edge count.
* Gear integration: with the trapezoidal rule and this step, a flop at ss_cold took
* its D 2.3 ns after the clock edge, a failure of the integration, not of the logic.
.options method=gear
.control
set num_threads=1
save v(smp0) v(smp1) v(smp2) v(smp3) v(rst0) v(rst1) v(rst2) v(rst3)
+ v(grp0) v(grp1) v(grp2) v(grp3) v(trk0) v(trk1) v(trk2) v(trk3) v(az) v(fb)
+ v(held1) v(held0) v(hrng) v(valid) v(clk) v(rst_n) v(xdut.clk_i)
+ v(xdut.rel1) v(xdut.rel2) v(xdut.rel3) v(xdut.tick_0) v(xdut.tick_1)
+ v(xdut.tick_2) v(xdut.tick_3) v(xdut.st_2) v(xdut.st_7)
tran 0.1n 2.61u 0 1n

linearize
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(smp0) v(smp1) v(smp2) v(smp3) v(rst0) v(rst1) v(rst2) v(rst3)
+ v(grp0) v(grp1) v(grp2) v(grp3) v(trk0) v(trk1) v(trk2) v(trk3) v(az) v(fb)
+ v(held1) v(held0) v(hrng) v(valid) v(clk)
wrdata inner.txt v(clk) v(rst_n) v(xdut.clk_i) v(xdut.rel1) v(xdut.rel2)
+ v(xdut.rel3) v(xdut.tick_0) v(xdut.tick_1) v(xdut.tick_2) v(xdut.tick_3)
+ v(xdut.st_2) v(xdut.st_7)
.endc
.end
