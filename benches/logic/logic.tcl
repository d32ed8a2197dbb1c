# ==============================================================================================
# logic.tcl  rotator bench and reset test in Icarus
# ==============================================================================================
# tclsh benches/logic/logic.tcl [OUT], from the project's root; OUT defaults to $SIGNOFF_DIR.
# The RTL is compiled here from the tree it runs in, so a patched copy of the project tests
# its own rotator. Any tool that fails, and any figure that is missing or not a count, ends
# the run with exit status 1.

set sources {rtl/kniva_rotator.sv rtl/kniva_channel_model.sv}
set benches {
    kniva_logic_tb  failures
    kniva_reset_tb  reset_unknowns
}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# ----------------------------------------------------------------------------------------------
# Arguments and tools
# ----------------------------------------------------------------------------------------------
if {[llength $argv] > 1} {
    fail "usage: tclsh benches/logic/logic.tcl \[OUT\]"
} elseif {[llength $argv] == 1} {
    set out [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
} else {
    fail "no output folder: give one, or set SIGNOFF_DIR"
}
file mkdir $out

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach source $sources {
    if {![file readable $source]} {
        fail "$source is missing"
    }
}

# one tool run, its output in a log; a non-zero exit or a signal fails
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "[lindex $args 0] exited with status [lindex $code 2] (see $log)"
        }
        fail "[lindex $args 0] failed: $message (see $log)"
    }
}

# the value of the one line "NAME = COUNT" in a log
proc figure {log name} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set lines [regexp -all -inline -line "^$name = .*\$" $text]
    if {[llength $lines] != 1} {
        fail "$log has [llength $lines] lines '$name = ...', not one"
    }
    if {![regexp "^$name = (\[0-9\]+)\$" [lindex $lines 0] -> count]} {
        fail "$log: '[lindex $lines 0]' is not a count"
    }
    return $count
}

# ----------------------------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------------------------
foreach {top name} $benches {
    set image [file join $out $top.vvp]
    set source benches/logic/$top.sv
    if {![file readable $source]} {
        fail "$source is missing"
    }
    run [file join $out $top.compile.log] iverilog -g2012 -Wall -s $top -o $image {*}$sources $source
    run [file join $out $top.log] vvp -n $image
    puts "$name = [figure [file join $out $top.log] $name]"
}
