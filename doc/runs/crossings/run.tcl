#!/usr/bin/env tclsh
# ==============================================================================================
# run.tcl  benches at the crossings, figures into a table
# ==============================================================================================
# From the project's root:  tclsh doc/runs/crossings/run.tcl ?-j N? ?-table? ?BENCH ...?
# Runs `signoff sim` of each bench at each crossing of crossings.toml, two at a time, and
# writes build/crossings/figures.csv and build/crossings/table.md from the runs' logs
# (build/crossings/BENCH.CORNER.log); -table only rewrites the table from the logs there.

set here    [file dirname [file normalize [info script]]]
set config  doc/runs/crossings/crossings.toml
set out     build/crossings
set workers 2

# ---- what runs --------------------------------------------------------------------------------
set corners {ff_hot_low ss_cold_low ss_hot_low ff_cold_high ff_hot_high}
set benches {ota ron stability noise inl_high settle}
set simulate 1
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -j      { set workers [lindex $argv 1]; set argv [lrange $argv 2 end] }
        -table  { set simulate 0; set argv [lrange $argv 1 end] }
        default { puts stderr "run.tcl: unknown option [lindex $argv 0]"; exit 2 }
    }
}
if {[llength $argv]} { set benches $argv }

# Figures of the table and their bars: the sign-off configuration's rows (min or max) and the
# architecture's budgets (target), which gate nothing.
set figures {
    ota.tail_vsd_v        min    0.15   "tail_headroom"
    ota.gain_043_db       target 74     "OTA gain budget at 0.43 V"
    ota.gain_140_db       target 74     "OTA gain budget at 1.40 V"
    ota.gbw_mhz           target 75     "integrator GBW budget (ss_hot)"
    ron.ron_smp_ohm       max    500    "ron_input"
    ron.ron_rst_ohm       max    5000   "ron_reset"
    ron.ron_trk_ohm       max    1000   "ron_mux"
    ron.ron_fb_ohm        max    1000   "ron_flip"
    ron.ron_shunt_ohm     max    1000   "ron_shunt"
    ron.ron_series_ohm    max    200    "ron_series"
    stability.pm_int_deg  min    60     "integrator_stability"
    stability.pm_buf_deg  min    60     "buffer_stability"
    noise.qn_fc           max    0.3    "input_noise"
    inl_high.inl_pct      max    0.1    "inl_high"
    settle.settle_pct     max    0.025  "hold_settling"
}

# ---- runs, two at a time ----------------------------------------------------------------------
file mkdir $out
set queue {}
foreach bench $benches {
    foreach corner $corners { lappend queue [list $bench $corner] }
}
set running 0
array set status {}
array set value {}

proc start_next {} {
    global queue running config out
    if {![llength $queue]} { return }
    lassign [lindex $queue 0] bench corner
    set queue [lrange $queue 1 end]
    set log [open $out/$bench.$corner.log w]
    set pipe [open [list | signoff sim $config $bench --corner $corner --out $out/$bench.$corner 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $pipe $log $bench $corner [clock seconds]]
    incr running
}

proc collect {pipe log bench corner started} {
    global running out done
    if {[gets $pipe line] >= 0} {
        puts $log $line
        return
    }
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    set ok [expr {![catch {close $pipe}]}]
    close $log
    if {!$ok} {
        set mark [open $out/$bench.$corner.failed w]
        puts $mark "signoff sim exited non-zero"
        close $mark
    }
    puts [format "%-10s %-13s %-6s %4d s" $bench $corner [expr {$ok ? "ran" : "failed"}] \
              [expr {[clock seconds] - $started}]]
    incr running -1
    start_next
    if {!$running} { set done 1 }
}

if {$simulate} {
    foreach job $queue { file delete [format %s/%s.%s.failed $out {*}$job] }
    for {set i 0} {$i < $workers} {incr i} { start_next }
    if {$running} { vwait done }
}

# ---- figures from the logs ----------------------------------------------------------------------
# signoff sim shortens its own summary line, so the figures are read where the deck and its post
# script print them, as name = number lines in run.log and post.log of the run's folder.
foreach bench $benches {
    foreach corner $corners {
        set status($bench,$corner) missing
        if {![file exists $out/$bench.$corner.log]} { continue }
        set status($bench,$corner) [expr {[file exists $out/$bench.$corner.failed] ? "failed" : "ran"}]
        foreach name {run.log post.log} {
            if {[catch {open $out/$bench.$corner/spec/$bench/$corner/$name} log]} { continue }
            while {[gets $log line] >= 0} {
                if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> figure number]} {
                    set value($bench.$figure,$corner) $number
                }
            }
            close $log
        }
    }
}

# ---- table ------------------------------------------------------------------------------------
proc verdict {kind bar v} {
    if {$v eq ""} { return "" }
    switch $kind {
        min     { return [expr {$v >= $bar ? "" : " (missed)"}] }
        max     { return [expr {$v <= $bar ? "" : " (missed)"}] }
        default { return [expr {$v >= $bar ? "" : " (under)"}] }
    }
}

set csv [open $out/figures.csv w]
puts $csv "figure,row,bar,[join $corners ,]"
set md [open $out/table.md w]
puts $md "| figure | row or budget | bar | [join $corners { | }] |"
puts $md "|[string repeat ---| [expr {[llength $corners] + 3}]]"
foreach {figure kind bar row} $figures {
    set bench [lindex [split $figure .] 0]
    if {$bench ni $benches} { continue }
    set sign [dict get {min ">=" max "<=" target ">="} $kind]
    set cells {}
    set fields {}
    foreach corner $corners {
        if {[info exists value($figure,$corner)]} {
            set v $value($figure,$corner)
            lappend fields $v
            lappend cells "[format %.4g $v][verdict $kind $bar $v]"
        } else {
            lappend fields ""
            lappend cells [expr {$status($bench,$corner) eq "ran" ? "none" : $status($bench,$corner)}]
        }
    }
    puts $csv "$figure,$row,$sign $bar,[join $fields ,]"
    puts $md "| $figure | $row | $sign $bar | [join $cells { | }] |"
}
close $csv
close $md
puts "table: $out/table.md"
