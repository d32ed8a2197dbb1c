* kniva_capbank: the feedback array of one integrator, sixteen 0.5 pF MIM units.
* Unit 0 (sum-out) is Cf on the high range; units 1-15 form the range group (xt-xb),
* which the slice's T-switches put in parallel with unit 0 for the low range (8 pF).
* Each unit is its own instance so that each takes its own mismatch draw.
* Unit size: C = 2 fF/um2 x (w + 0.15)(l + 0.15) = 0.500 pF at w = l = 15.66 um;
* mismatch 0.47 %.um / 15.8 um = 0.03 % a unit. First terminal (c0) is the top plate.
* Dummies: 20 units of the 6 x 6 array's ring, both plates on vssa (a load on nothing).
* Ports: sum out xt xb vssa.
.subckt kniva_capbank sum out xt xb vssa
XC0  sum out sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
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
* dummy ring: 20 units, both plates to vssa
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
