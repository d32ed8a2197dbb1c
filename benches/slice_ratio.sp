KNIVA slice bench: range ratio of one drawn slice
* ------------------------------------------------------------------------------------------------
* slice_ratio.sp  one slice through both ranges, ideal phases
* ------------------------------------------------------------------------------------------------
* The output is read on bus through the closed trk switch (no load but 1 Gohm), and each
* gain is the step from just after rst opens to the end of sample, so the OTA's offset and the
* reset switch's injection, which differ between the ranges, stay out of the ratio.

.param vref = 0.45
.param qhigh = 0.2p
.param qlow  = 3.2p
.param tq    = 20n

* supply, reference, bias
Vdd   vdda 0 {vdd}
Vref  vref 0 {vref}
Ibias vdda ibias 10u
XBIAS ibias vbp vdda 0 kniva_bias

* detector: 2 pF, charge drawn from in
Cdet  in 0 2p
Ihigh in 0 PULSE(0 {qhigh/tq} 60n 0.2n 0.2n {tq} 1)
Ilow  in 0 PULSE(0 {qlow/tq} 240n 0.2n 0.2n {tq} 1)

* phases: high range 0-160 ns, low range 160-340 ns
Vsmp  smp 0 {vdd}
Vtrk  trk 0 {vdd}
Vrst  rst 0 PWL(0 {vdd} 50n {vdd} 50.2n 0 160n 0 160.2n {vdd} 230n {vdd} 230.2n 0)
Vgrp  grp 0 PWL(0 0 170n 0 170.2n {vdd})
Rbus  bus vref 1g

XS in vref bus vbp smp rst grp trk vdda 0 kniva_slice

.control
set num_threads=1
tran 0.2n 340n
meas tran v0h find v(bus) at=55n
meas tran v1h find v(bus) at=150n
meas tran v0l find v(bus) at=235n
meas tran v1l find v(bus) at=330n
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
