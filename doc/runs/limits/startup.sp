KNIVA limit run: power-up with rst_n held
* ==============================================================================
* startup.sp  power-up from 0 V, rst_n held, then released
* ==============================================================================
* The rotator runs as its RTL in d_cosim (benches/rotator_cosim.spice) into the
* slices' transistor phase drivers; every analog block is transistors, and signoff
* puts the extracted slice in place of kniva_slice.
* The operating point has every source at 0 V, and no node has an initial condition.
* d_cosim's bridges drive the phase lines at their reset levels from t = 0, before
* vddd is up; the slices' own drivers, on vdda, pass them on as vdda rises.
* High range after the release: zeros, 0.75 FS triangles, full-scale triangles, zeros.
* The detector is a plain 2 pF capacitor, the sensor's, off the MIM corner (ADC load: MIM).

.include $ROOT/benches/rotator_cosim.spice
.include $ROOT/cells/kniva_nov.spice
.include $ROOT/cells/kniva_slice.spice
.include $ROOT/cells/kniva_buffer.spice
.include $ROOT/cells/kniva_channel.spice
.include $ROOT/doc/runs/limits/det_startup.inc
XDET in det_startup

* ------------------------------------------------------------------------------
* Supplies, reference and bias: from 0 V in 10 ns
* ------------------------------------------------------------------------------
.param t_ramp=10n t_rel=15018.75n
* vdda and vddd each through 0.5 ohm
Vsup vdd 0 PWL(0 0 {t_ramp} {vdd})
Rdda vdd vdda 0.5
Rddd vdd vddd 0.5
* vref through 50 ohm
Vref vref_src 0 PWL(0 0 {t_ramp} 0.45)
Rref vref_src vref 50
* 10 uA bias current, 10 Mohm shunt
Ibias vdda ibias PWL(0 0 {t_ramp} 10u)
Ribias vdda ibias 10Meg

* ------------------------------------------------------------------------------
* Clock, reset and range
* ------------------------------------------------------------------------------
* 80 MHz clock from t = 0
Vclk clk 0 PULSE(0 {vdd} 0 100p 100p 6.15n 12.5n)
* reset through two inverters: low from t = 0, released 18.75 ns before a tick 0
Vrst rst_src 0 PWL(0 0 {t_rel-0.05n} 0 {t_rel+0.05n} {vdd})
Xrst1 rst_src 0 0 vddd vddd rst_b sky130_fd_sc_hd__inv_1
Xrst2 rst_b 0 0 vddd vddd rst_n sky130_fd_sc_hd__inv_1
* high range through two inverters
Xrng1 0 0 0 vddd vddd rng_b sky130_fd_sc_hd__inv_1
Xrng2 rng_b 0 0 vddd vddd rng sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Channel and loads
* ------------------------------------------------------------------------------
XDUT in vref ibias rng clk rst_n out held1 held0 hrng valid vdda 0 vddd 0 kniva_channel
* detector, 2 pF, plain (design review R25)
CDET in 0 2p
* ADC sampling capacitor, 2 pF
XCADC out 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
* the digital outputs' loads
XLH1 held1 0 0 vddd vddd held1_b sky130_fd_sc_hd__inv_1
XLH0 held0 0 0 vddd vddd held0_b sky130_fd_sc_hd__inv_1
XLHR hrng 0 0 vddd vddd hrng_b sky130_fd_sc_hd__inv_1
XLV valid 0 0 vddd vddd valid_b sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.options klu

.control
set num_threads=1
save v(out) v(in) v(held1) v(held0) v(hrng) v(valid) v(vref) v(ibias) v(xdut.xbuf.vrefb) v(xdut.vbp0) v(xdut.xs0.xota_vbpt) v(xdut.xs1.xota_vbpt) v(xdut.xs2.xota_vbpt) v(xdut.xs3.xota_vbpt) v(xdut.xs0.xota_vcp) v(xdut.xs0.o) v(xdut.xbuf.vbpb) v(xdut.xbuf.vbpl)
tran 0.1n 20047.5n 0 2n
linearize v(out) v(in) v(held1) v(held0) v(hrng) v(valid) v(vref) v(ibias) v(xdut.xbuf.vrefb) v(xdut.vbp0) v(xdut.xs0.xota_vbpt) v(xdut.xs1.xota_vbpt) v(xdut.xs2.xota_vbpt) v(xdut.xs3.xota_vbpt) v(xdut.xs0.xota_vcp) v(xdut.xs0.o) v(xdut.xbuf.vbpb) v(xdut.xbuf.vbpl)
* the slices' own nodes share their last names, so they are saved under new ones
let vbpt0 = v(xdut.xs0.xota_vbpt)
let vbpt1 = v(xdut.xs1.xota_vbpt)
let vbpt2 = v(xdut.xs2.xota_vbpt)
let vbpt3 = v(xdut.xs3.xota_vbpt)
let vcp0 = v(xdut.xs0.xota_vcp)
let o0 = v(xdut.xs0.o)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out) v(in) v(held1) v(held0) v(hrng) v(valid) v(vref) v(ibias) v(xdut.xbuf.vrefb) v(xdut.vbp0) vbpt0 vbpt1 vbpt2 vbpt3 vcp0 o0 v(xdut.xbuf.vbpb) v(xdut.xbuf.vbpl)
.endc
.end
