KNIVA model bench, block simulation
* ==============================================================================
* block.sp  one drawn slice and its successor, ideal phases
* ==============================================================================
* Run by benches/model/model.tcl, which inlines every .include. Slice A (xa) takes
* slice 0's phases and slice B (xb) slice 1's, from the rotator's phase table
* (benches/phases.py) with 100 ps edges; no slice samples frames 4r+2 and 4r+3, so
* the detector keeps B's residue until A samples again. B's rounds read what A hands
* over and the previous presentation (benches/model/model.py).
* The detector is a plain 2 pF capacitor, the sensor's, off the MIM corner (ADC load: MIM).

.include $HEADER
.include $NETLIST
.include $ROOT/cells/kniva_buffer.spice
.include phases_block.inc
.include det_block.inc

* ------------------------------------------------------------------------------
* Supply, reference, bias
* ------------------------------------------------------------------------------
* as the channel fixture: vdda through 0.5 ohm, vref through 50 ohm
Vsup vdd 0 {vdd}
Rdda vdd vdda 0.5
Vref vref_src 0 0.45
Rref vref_src vref 50
Ibias vdda ibias 10u
Ribias vdda ibias 10Meg

* ------------------------------------------------------------------------------
* Two slices, buffer, bias lines
* ------------------------------------------------------------------------------
XA in vref bus vbp0 smp0 rst0 grp0 trk0 vdda 0 kniva_slice
XB in vref bus vbp1 smp1 rst1 grp1 trk1 vdda 0 kniva_slice
XBUF bus vref out ibias az fb vdda 0 kniva_buffer
XBIAS ibias vbp0 vbp1 vbp2 vbp3 vdda 0 kniva_bias

* ------------------------------------------------------------------------------
* Loads as in the channel
* ------------------------------------------------------------------------------
* vref decoupling, 8 pF in 16 units, and the wire estimates of kniva_channel
XCREF0 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF1 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF2 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF3 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF4 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF5 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF6 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF7 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF8 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF9 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF10 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF11 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF12 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF13 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF14 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF15 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
CWBUS bus 0 100f
CWIN in 0 50f
* detector, 2 pF, plain (the sensor's); ADC sampling capacitor, 2 pF, kit MIM
CDET in 0 2p
XCADC out 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XDET in det_block

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* 0.5 ns and reltol 1e-4: at 2 ns and 1e-3 the model's figure moved by a quarter of its
* margin (design review R29)
.options klu reltol=1e-4
.control
set num_threads=1
save v(out) v(xa.o) v(xb.o)
tran 0.1n $TSTOP 0 0.5n
linearize v(out) v(xa.o) v(xb.o)
let vout = v(out)
let va = v(xa.o)
let vb = v(xb.o)
set wr_singlescale
set wr_vecnames
wrdata block.txt vout va vb
.endc
.end
