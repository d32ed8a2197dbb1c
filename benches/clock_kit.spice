* ==============================================================================
* clock_kit.spice  80 MHz clock through kit inverters
* ==============================================================================
* ideal pulse into two kit inverters (the second one's edge is what the rotator sees)
Vclk  clk_src 0 PULSE(0 {vdd} 0 100p 100p 6.15n 12.5n)
Xclk1 clk_src 0 0 vddd vddd clk_b sky130_fd_sc_hd__inv_2
Xclk2 clk_b   0 0 vddd vddd clk   sky130_fd_sc_hd__inv_4
