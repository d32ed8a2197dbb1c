#!/usr/bin/env tclsh
# ==============================================================================================
# model.tcl  model bench: block parameters, channel against the model
# ==============================================================================================
# Run by signoff from the project's root, once a corner, with SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_CORNER set. Everything is written in SIGNOFF_DIR; nothing is
# kept from an earlier run. Any failed step ends the bench with a non-zero status.

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

set root    [pwd]
set dir     [need_env SIGNOFF_DIR]
set header  [need_env SIGNOFF_HEADER]
set netlist [need_env SIGNOFF_NETLIST]
set corner  [need_env SIGNOFF_CORNER]
set model   [file join $root benches model model.py]
set python  python3

proc read_file {path} {
    if {[catch {open $path r} f]} { fail "cannot read $path" }
    set text [read $f]
    close $f
    return $text
}

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc elapsed {start} { format %.1f [expr {([clock milliseconds] - $start) / 1000.0}] }

# ----------------------------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------------------------
# Every .include is inlined, with $ROOT, $HEADER and $NETLIST resolved, so that ngspice reads
# no path. The rotator's Icarus image is copied into the run's folder and named from there,
# since ngspice lowers the case of a path in sim_args.
proc deck {template out map} {
    global root header netlist
    set paths [list \$ROOT $root \$HEADER $header \$NETLIST $netlist]
    set text ""
    foreach line [split [read_file $template] \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
            set path [string map $paths $path]
            if {[file pathtype $path] ne "absolute"} { set path [file join [file dirname $out] $path] }
            append text "* ---- $path\n"
            append text [string map $map [read_file $path]] \n
        } else {
            append text [string map $map $line] \n
        }
    }
    write_file $out $text
}

proc ngspice {name} {
    global dir
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $name.sp >& $name.log}]} {
        fail "ngspice $name.sp failed, see [file join $dir $name.log]"
    }
    foreach line [split [read_file $name.log] \n] {
        if {[regexp -nocase {^\s*error} $line]} { fail "ngspice $name.sp: $line" }
    }
    if {![file exists $name.txt]} { fail "ngspice $name.sp wrote no $name.txt" }
    puts stderr "model bench: $name.sp [elapsed $start] s"
}

proc python {args} {
    global python model
    if {[catch {exec $python $model {*}$args 2>@ stderr} out]} { fail "model.py $args: $out" }
    return $out
}

cd $dir
set start [clock milliseconds]
python stimuli $dir
foreach line [split [read_file tstop.txt] \n] {
    if {[llength $line] == 2} { set tstop([lindex $line 0]) [lindex $line 1] }
}
set t_rng [string trim [lindex [split [read_file rng_model.txt] \n] 1]]
set t_rng [lindex $t_rng 0]

# signoff's own settings for every deck
write_file .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

set image [file join $root build rotator kniva_rotator.vvp]
if {![file exists $image]} { fail "$image is missing (make rotator)" }
file copy -force $image kniva_rotator.vvp

deck [file join $root benches model block.sp] [file join $dir block.sp] \
    [list \$TSTOP $tstop(block)]
deck [file join $root benches model channel.sp] [file join $dir channel.sp] \
    [list \$TSTOP $tstop(channel) \$TRNG $t_rng \
         {$ROOT/build/rotator/kniva_rotator.vvp} ./kniva_rotator.vvp]

# ----------------------------------------------------------------------------------------------
# Block: the model's parameters
# ----------------------------------------------------------------------------------------------
ngspice block
puts [python fit $dir]

# ----------------------------------------------------------------------------------------------
# The model in Icarus, the channel on transistors
# ----------------------------------------------------------------------------------------------
set sources [list [file join $root benches model model_tb.sv] \
                 [file join $root rtl kniva_channel_model.sv] [file join $root rtl kniva_rotator.sv]]
if {[catch {exec iverilog -g2012 -Wall -s model_tb -o model.vvp {*}$sources >& iverilog.log}]} {
    fail "iverilog failed: [read_file iverilog.log]"
}
set tstop_ns [expr {[string trimright $tstop(channel) n]}]
if {[catch {exec vvp -n model.vvp +kniva_model=model_params.txt +stim=stim_model.txt \
                +rng=rng_model.txt +out=model_out.txt +tstop=$tstop_ns >& vvp.log}]} {
    fail "the model's run failed: [read_file vvp.log]"
}
foreach line [split [read_file vvp.log] \n] {
    if {[regexp {FATAL|ERROR} $line]} { fail "the model's run: $line" }
}

ngspice channel
puts [python compare $dir]

# ----------------------------------------------------------------------------------------------
# Parameter table of the corner
# ----------------------------------------------------------------------------------------------
if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { set commit unknown }
if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} { set changes "" }
set tree [expr {$changes eq "" ? "commit $commit" : "commit $commit with uncommitted changes"}]
python table $dir $corner $tree
puts stderr "model bench: [elapsed $start] s in all"
