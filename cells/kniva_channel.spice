* ==============================================================================
* kniva_channel.spice  one KNIVA channel, four rotating integrators
* ==============================================================================
* Include after kniva_slice, kniva_buffer and a kniva_rotator subcircuit, either the
* synthesised kit cells (build/rotator/kniva_rotator.spice) or, in the long benches, the
* RTL in d_cosim.
.subckt kniva_channel in vref ibias rng clk rst_n out held1 held0 hrng valid
+ vdda vssa vddd vssd

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
* phase generator on vddd
XROT clk rst_n rng smp0 smp1 smp2 smp3 rst0 rst1 rst2 rst3 grp0 grp1 grp2 grp3
+ trk0 trk1 trk2 trk3 az fb held1 held0 hrng valid vddd vssd kniva_rotator
* four integrator slices on one bus
XS0 in vref bus vbp0 smp0 rst0 grp0 trk0 vdda vssa kniva_slice
XS1 in vref bus vbp1 smp1 rst1 grp1 trk1 vdda vssa kniva_slice
XS2 in vref bus vbp2 smp2 rst2 grp2 trk2 vdda vssa kniva_slice
XS3 in vref bus vbp3 smp3 rst3 grp3 trk3 vdda vssa kniva_slice
* output buffer and a bias line a slice
XBUF bus vref out ibias az fb vdda vssa kniva_buffer
XBIAS ibias vbp0 vbp1 vbp2 vbp3 vdda vssa kniva_bias

* ------------------------------------------------------------------------------
* vref decoupling
* ------------------------------------------------------------------------------
* 16 units (8 pF) beside the slices. The OTAs' inputs and the shunts draw on vref at
* every edge, and the pin comes from outside through its own resistance.
XCREF0 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF1 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF2 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF3 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF4 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF5 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF6 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF7 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF8 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF9 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF10 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF11 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF12 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF13 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF14 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF15 vref vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* estimated wire loads (not drawn)
* bus past four slices
CWBUS bus vssa 100f
* in to four input switches
CWIN in vssa 50f
.ends kniva_channel
