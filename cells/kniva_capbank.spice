* ==============================================================================
* kniva_capbank.spice  feedback array of one integrator
* ==============================================================================
* Every unit is its own instance, so that each takes its own mismatch draw.
.subckt kniva_capbank sum out xt xb vssa

* ------------------------------------------------------------------------------
* Feedback units
* ------------------------------------------------------------------------------
* 0.500 pF a unit, 2 fF/um2 x (15.66 + 0.15)^2
* mismatch 0.47 %.um / 15.8 um, 0.03 % a unit
* first terminal (c0) on the top plate
* unit 0, Cf of the high range
XC0  sum out sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
* units 1-15, the range group (8 pF with unit 0)
XC1  xt xb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC2  xt xb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC3  xt xb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC4  xt xb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC5  xt xb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC6  xt xb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC7  xt xb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC8  xt xb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC9  xt xb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC10 xt xb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC11 xt xb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC12 xt xb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC13 xt xb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC14 xt xb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC15 xt xb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* ------------------------------------------------------------------------------
* Dummy ring
* ------------------------------------------------------------------------------
* 20 units of the 6 x 6 array's ring, both plates on vssa
XD0  vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD1  vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD2  vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD3  vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD4  vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD5  vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD6  vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD7  vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD8  vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD9  vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD10 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD11 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD12 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD13 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD14 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD15 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD16 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD17 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD18 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XD19 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
.ends kniva_capbank
