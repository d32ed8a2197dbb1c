* ==============================================================================
* channel_fixture.spice  bench fixture of the KNIVA channel
* ==============================================================================
* Set .param rng0, rng1 and t_rng before including this file. rng0 is the range pin
* from the start (0 high range, 1 low range), and rng1 its level after t_rng.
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
* clk rises at every multiple of 12.5 ns and rst_n at 181.25 ns, so frame 0 tick 0 is
* the rising edge at 200 ns. The deck includes clk's source: clock_kit.spice for the
* kit-cell rotator, clock_ideal.spice for the rotator in d_cosim.
* reset through two inverters
Vrst rst_src 0 PWL(0 0 181.2n 0 181.3n {vdd})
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
