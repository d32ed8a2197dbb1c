# ==============================================================================================
# kniva_rotator.sdc  80 MHz clock, ports, 5 % derate
# ==============================================================================================
current_design kniva_rotator

# ----------------------------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------------------------
# Flops on both edges: the waveform's falling edge at half period times every rise-to-fall and
# fall-to-rise path at 6.25 ns. 0.25 ns of uncertainty holds the duty cycle's 2 % drift.
set period 12.5
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------------------------
# clk comes through an inv_4 and rst_n and rng through an inv_1, as in the channel benches.
# rng and the release of rst_n come from logic on the same clock, launched on its rising edge.
set inputs [list [get_ports rst_n] [get_ports rng]]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $inputs
set_input_delay -clock clk -max 2.5 $inputs
set_input_delay -clock clk -min 0.2 $inputs

# ----------------------------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------------------------
# Each phase drives a switch driver's first inverter (about 10 fF) over some 250 um of wire
# to its slice (about 40 fF), so 50 fF. No flop captures a phase: it must only move within
# 3 ns of its clock edge (the phase table's edge window), and every phase changes on either
# edge, so each output is held against both edges at 6.25 - 3 = 3.25 ns.
set outputs [all_outputs]
set_load 0.05 $outputs
set_output_delay -clock clk -max 3.25 $outputs
set_output_delay -clock clk -max 3.25 -clock_fall -add_delay $outputs
set_output_delay -clock clk -min 0 $outputs
set_output_delay -clock clk -min 0 -clock_fall -add_delay $outputs
