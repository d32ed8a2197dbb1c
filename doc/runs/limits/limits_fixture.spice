* ==============================================================================
* limits_fixture.spice  channel fixture with a stoppable clock and reset
* ==============================================================================
* Set .param rng0, rng1, t_rng, t_rst_fall, t_rst_rise, t_clk_stop and t_clk_run before
* including this file. Reset is released at 181.25 ns as in benches/channel_fixture.spice,
* falls again at t_rst_fall and rises at t_rst_rise; clk is held low from t_clk_stop to
* t_clk_run. Times past tstop leave either source as in the standard fixture.
* The detector is a plain 2 pF capacitor, the sensor's, off the MIM corner (ADC load: MIM).

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------
* vdda and vddd each through 0.5 ohm
Vsup vdd 0 {vdd}
Rdda vdd vdda 0.5
Rddd vdd vddd 0.5
* vref through 50 ohm
Vref vref_src 0 0.45
Rref vref_src vref 50
* 10 uA bias current, 10 Mohm shunt
Ibias vdda ibias 10u
Ribias vdda ibias 10Meg

* ------------------------------------------------------------------------------
* Clock, reset and range
* ------------------------------------------------------------------------------
* 80 MHz clock for the rotator in d_cosim, gated; the gate moves only while clk is low,
* 1.5 ns after a falling edge, so no pulse is cut short
Vclkf clk_free 0 PULSE(0 {vdd} 0 100p 100p 6.15n 12.5n)
Vclkg clk_gate 0 PWL(0 1 {t_clk_stop} 1 {t_clk_stop+0.1n} 0 {t_clk_run} 0 {t_clk_run+0.1n} 1)
Bclk clk 0 V = v(clk_free) * v(clk_gate)
* reset through two inverters
Vrst rst_src 0 PWL(0 0 181.2n 0 181.3n {vdd} {t_rst_fall} {vdd} {t_rst_fall+0.1n} 0
+ {t_rst_rise} 0 {t_rst_rise+0.1n} {vdd})
Xrst1 rst_src 0 0 vddd vddd rst_b sky130_fd_sc_hd__inv_1
Xrst2 rst_b 0 0 vddd vddd rst_n sky130_fd_sc_hd__inv_1
* range pin through two inverters
Vrng rng_src 0 PWL(0 {rng0*vdd} {t_rng} {rng0*vdd} {t_rng+0.1n} {rng1*vdd})
Xrng1 rng_src 0 0 vddd vddd rng_b sky130_fd_sc_hd__inv_1
Xrng2 rng_b 0 0 vddd vddd rng sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Channel and loads
* ------------------------------------------------------------------------------
* the channel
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
