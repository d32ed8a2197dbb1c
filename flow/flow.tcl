# ==============================================================================================
# flow.tcl  kniva_rotator through the stock OpenROAD flow
# ==============================================================================================
# tclsh flow/flow.tcl [OUT], from the project's root; OUT defaults to $SIGNOFF_DIR. The flow
# works in OUT (its WORK_HOME) and leaves its own tree untouched; the routed netlist is
# OUT/results/sky130hd/kniva_rotator/base/6_final.v. A tool that fails, or a figure that is
# missing or garbled, ends the run with exit status 1.

set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set config [file normalize flow/config.mk]
set report [file normalize flow/report.tcl]
set stage sky130hd/kniva_rotator/base

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# ----------------------------------------------------------------------------------------------
# Arguments and tools
# ----------------------------------------------------------------------------------------------
if {[llength $argv] > 1} {
    fail "usage: tclsh flow/flow.tcl \[OUT\]"
} elseif {[llength $argv] == 1} {
    set out [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
} else {
    fail "no output folder: give one, or set SIGNOFF_DIR"
}
file mkdir $out
set out [file normalize $out]

foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach file [list $flow_home/Makefile $config $report flow/kniva_rotator.sdc rtl/kniva_rotator.sv \
                  tools/synth_rotator.tcl] {
    if {![file readable $file]} {
        fail "$file is missing"
    }
}

# one make of the flow, its output in a log; a non-zero exit fails
proc flow_make {log args} {
    global flow_home config out
    set command [list make -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$out NUM_CORES=2 {*}$args]
    if {[catch {exec {*}$command >& $log} message options]} {
        fail "[join $command] failed (see $log)"
    }
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------------------------
# Flow: the project's synthesis, the stock flow to routing, the kit's DRC deck on the GDS, the
# project's report
# ----------------------------------------------------------------------------------------------
# yosys-abc's scratch files in a folder of the run's own; the flow keeps the usual TMPDIR. The
# synthesis takes seconds; two minutes without an end is a stall, and fails.
file delete -force $out/synth
file mkdir $out/synth/tmp
if {[catch {exec timeout 120 env ROTATOR_OUT=$out/synth TMPDIR=$out/synth/tmp \
                yosys -q -l $out/synth/synth.log -c tools/synth_rotator.tcl \
                >& $out/synth/yosys.log} message options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code end] == 124} {
        fail "yosys did not finish in 120 s (see $out/synth/synth.log)"
    }
    fail "yosys -c tools/synth_rotator.tcl failed (see $out/synth/yosys.log)"
}
# finish and drc in one make: the flow copies the netlist keeping its time, so a second make
# finds synthesis out of date and would route the design all over again
flow_make $out/flow.log finish drc
flow_make $out/report.log run RUN_SCRIPT=$report RUN_LOG_NAME_STEM=kniva_report

# ----------------------------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------------------------
set figures {}

# the detailed router's last count
set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.} \
                [read_text $out/logs/$stage/5_2_route.log]]
if {[llength $counts] == 0} {
    fail "the detailed router's log has no count of violations"
}
dict set figures route_drc [lindex $counts end]

# the kit's KLayout deck (sky130hd.lydrc) on 6_final.gds
set klayout [string trim [read_text $out/reports/$stage/6_drc_count.rpt]]
if {![string is digit -strict $klayout]} {
    fail "6_drc_count.rpt holds '$klayout', not a count"
}
dict set figures klayout_drc $klayout

set text [read_text $out/report.log]
if {![regexp -line {^report = done$} $text]} {
    fail "the report did not finish (see $out/report.log)"
}
foreach {name kind} {
    setup_slack_ns        slack
    hold_slack_ns         slack
    setup_slack_fast_ns   slack
    hold_slack_slow_ns    slack
    antenna_violations    count
    open_nets             count
    electrical_violations count
} {
    set lines [regexp -all -inline -line "^$name = .*\$" $text]
    if {[llength $lines] != 1} {
        fail "the report has [llength $lines] lines '$name = ...', not one"
    }
    set value [string range [lindex $lines 0] [string length "$name = "] end]
    if {$kind eq "count" && ![string is digit -strict $value]} {
        fail "$name = $value is not a count"
    }
    # a slack of 1e30 or more means that no path was timed
    if {$kind eq "slack" && (![string is double -strict $value] || abs($value) >= 1e3)} {
        fail "$name = $value: no timed path"
    }
    dict set figures $name $value
}

dict set figures violations [expr {[dict get $figures route_drc] + [dict get $figures klayout_drc]
                                   + [dict get $figures antenna_violations] + [dict get $figures open_nets]
                                   + [dict get $figures electrical_violations]}]
foreach name {violations route_drc klayout_drc antenna_violations open_nets electrical_violations
              setup_slack_ns hold_slack_ns setup_slack_fast_ns hold_slack_slow_ns} {
    puts "$name = [dict get $figures $name]"
}
