KNIVA slice bench: range ratio of one drawn slice
* ==============================================================================
* slice_ratio.sp  one slice through both ranges, ideal phases
* ==============================================================================

.param vref = 0.45
.param qhigh = 0.2p
.param qlow  = 3.2p
.param tq    = 20n

* supply, reference, bias: one 25 uA unit into the kit's pfet diode, the OTA's own unit
Vdd   vdda 0 {vdd}
Vref  vref 0 {vref}
XMB   vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
Ibias vbp 0 25u

* detector: 2 pF, charge drawn from in
Cdet  in 0 2p
Ihigh in 0 PULSE(0 {qhigh/tq} 110n 0.2n 0.2n {tq} 1)
Ilow  in 0 PULSE(0 {qlow/tq} 520n 0.2n 0.2n {tq} 1)

* phases: high range 0-390 ns, low range 390-800 ns
Vsmp  smp 0 {vdd}
Vtrk  trk 0 {vdd}
Vrst  rst 0 PWL(0 {vdd} 50n {vdd} 50.2n 0 390n 0 390.2n {vdd} 460n {vdd} 460.2n 0)
Vgrp  grp 0 PWL(0 0 400n 0 400.2n {vdd})
* output read on bus through the closed trk switch, no load but 1 Gohm
Rbus  bus vref 1g

XS in vref bus vbp smp rst grp trk vdda 0 kniva_slice

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 0.2n 800n
* Each step starts 58 ns after rst opens, once the reset's injection has settled (tau
* near 15 ns on the high range, where the feedback factor is 0.14). Each read ends
* 250 ns past its pulse, because the high-range sample loop is slow at ss_hot (tau
* near 23 ns) and a shorter read would weigh that residue instead of the ratio.
meas tran v0h find v(bus) at=108n
meas tran v1h find v(bus) at=380n
meas tran v0l find v(bus) at=518n
meas tran v1l find v(bus) at=790n
* steps from just after rst opens, so the OTA's offset and the reset switch's
* injection, which differ between the ranges, stay out of the ratio
let gain_high = (v1h - v0h) / 0.2
let gain_low  = (v1l - v0l) / 3.2
let ratio     = gain_high / gain_low
let ratio_err = 100 * (ratio / 16 - 1)
echo "gain_high_v_per_pc = $&gain_high"
echo "gain_low_v_per_pc = $&gain_low"
echo "ratio = $&ratio"
echo "ratio_err_pct = $&ratio_err"
.endc
.end
