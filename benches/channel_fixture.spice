* Bench fixture of the KNIVA channel (included by the channel decks; not part of the IP).
* The architecture's bench: vdda and vddd each from {vdd} through their own 0.5 ohm; vref
* from a 0.45 V source through 50 ohm; the 10 uA bias current with a 10 Mohm shunt; clk,
* rst_n and rng through kit inverter pairs (real edges); the detector is 2 pF (a kit MIM)
* beside the schedule's current pulses; out drives a 2 pF kit MIM (the ADC's sampling
* capacitor); the digital outputs each drive a kit inverter.
* Timing contract: clk rises at every multiple of 12.5 ns, rst_n rises at 181.25 ns, so
* frame 0 tick 0 is the rising edge at 200 ns. The deck sets .param rng0 (the range pin
* from the start: 0 high range, 1 low range), rng1 (its level after t_rng) and t_rng before
* including this file.
Vsup vdd 0 {vdd}
Rdda vdd vdda 0.5
Rddd vdd vddd 0.5
Vref vref_src 0 0.45
Rref vref_src vref 50
Ibias vdda ibias 10u
Ribias vdda ibias 10Meg
* clock: ideal pulse into two kit inverters (the second one's edge is what the rotator sees)
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 6.15n 12.5n)
Xclk1 clk_src 0 0 vddd vddd clk_b sky130_fd_sc_hd__inv_2
Xclk2 clk_b 0 0 vddd vddd clk sky130_fd_sc_hd__inv_4
Vrst rst_src 0 PWL(0 0 181.2n 0 181.3n {vdd})
Xrst1 rst_src 0 0 vddd vddd rst_b sky130_fd_sc_hd__inv_1
Xrst2 rst_b 0 0 vddd vddd rst_n sky130_fd_sc_hd__inv_1
Vrng rng_src 0 PWL(0 {rng0*vdd} {t_rng} {rng0*vdd} {t_rng+0.1n} {rng1*vdd})
Xrng1 rng_src 0 0 vddd vddd rng_b sky130_fd_sc_hd__inv_1
Xrng2 rng_b 0 0 vddd vddd rng sky130_fd_sc_hd__inv_1
* the channel
XDUT in vref ibias rng clk rst_n out held1 held0 hrng valid vdda 0 vddd 0 kniva_channel
* detector capacitance, 2 pF: C = 2 fF/um2 x (31.47 + 0.15)^2
XCDET in 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
* ADC sampling capacitor, 2 pF
XCADC out 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
* the digital outputs' loads
XLH1 held1 0 0 vddd vddd held1_b sky130_fd_sc_hd__inv_1
XLH0 held0 0 0 vddd vddd held0_b sky130_fd_sc_hd__inv_1
XLHR hrng 0 0 vddd vddd hrng_b sky130_fd_sc_hd__inv_1
XLV valid 0 0 vddd vddd valid_b sky130_fd_sc_hd__inv_1
