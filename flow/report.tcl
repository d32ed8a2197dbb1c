# ==============================================================================================
# report.tcl  routed rotator: slack, antennas, open nets
# ==============================================================================================
# Run by the flow's own `make run` (RUN_SCRIPT), so that its corners and folders are those of
# the run. Prints "name = value" lines, then "report = done".

source $::env(SCRIPTS_DIR)/load.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
source $::env(SCRIPTS_DIR)/read_liberty.tcl
if {$::env(CORNERS) ne "slow fast"} {
  error "the flow's corners are '$::env(CORNERS)', not 'slow fast'"
}

# the project's SDC, read afresh with the tree built, on the flow's extraction
set ::clock_tree_built 1
source $::env(KNIVA_SDC)
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# ----------------------------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------------------------
report_checks -path_delay max -corner slow -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -corner fast -group_path_count 3 -fields {slew cap} -digits 3
# the falling-edge flops are timed too: list the worst path into them at each corner
report_checks -path_delay max -corner slow -to [all_registers -fall_clock clk -data_pins] -digits 3
report_checks -path_delay min -corner fast -to [all_registers -fall_clock clk -data_pins] -digits 3
check_setup -verbose

puts "setup_slack_ns = [format %.4f [sta::worst_slack -corner slow -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -corner fast -min]]"
puts "setup_slack_fast_ns = [format %.4f [sta::worst_slack -corner fast -max]]"
puts "hold_slack_slow_ns = [format %.4f [sta::worst_slack -corner slow -min]]"
puts "falling_edge_flops = [llength [all_registers -fall_clock clk -cells]]"
puts "rising_edge_flops = [llength [all_registers -rise_clock clk -cells]]"

# ----------------------------------------------------------------------------------------------
# Electrical and routing checks
# ----------------------------------------------------------------------------------------------
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical_violations = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
puts "antenna_violations = [check_antennas]"

# a signal net with two or more pins and no wire was left open
set open 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] >= 2 && [$net getWire] eq "NULL"} {
    puts "open net [$net getName]"
    incr open
  }
}
puts "open_nets = $open"

# physical-only cells, which the written netlist leaves out
set physical {}
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER CORE_ANTENNACELL}} {
    dict incr physical [$master getName]
  }
}
puts "physical cells: $physical"
puts "report = done"
