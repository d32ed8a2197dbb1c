# ==============================================================================================
# kniva_slice.tcl  one integrator slice drawn from the kit's generators
# ==============================================================================================
file mkdir build/layout
cd build/layout
# cells are drawn afresh: load would read an old copy
foreach f [glob -nocomplain *.mag] { file delete $f }

# ----------------------------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------------------------
set ::CU    15.66 ;# feedback unit side, 0.5 pF
set ::CPX   20.52 ;# unit pitch across: 3 um gap for the metal2 exits
set ::CPY   20.40 ;# unit pitch up: two trunks below each row, 1.34 um clear of capm
set ::LSN   0.15  ;# switch nfet length
set ::LSP   0.35  ;# switch pfet length
set ::WI    100   ;# input pair, one unit of ni a side
set ::LI    0.7
set ::NFI   10
set ::WK    100   ;# stage-1 cascode, mt/6 devices
set ::LK    0.35
set ::NFK   10
set ::WL    45    ;# mirror load, as four fingers of 11.25 um
set ::LL    2
set ::W6F   12    ;# tail: 12 units as 8 cells of 12 fingers of 12 um
set ::NF6   12
set ::NF6L  10    ;# load: 10 units as 8 cells of 10 fingers
set ::LDC   0.36  ;# its drain contacts, of the 12 um finger
set ::WDF   8     ;# second-stage driver, 10 units of 32 um as 2 cells of 20 fingers
set ::LD    0.5
set ::WCF   3     ;# second-stage cascode, the same
set ::LC    0.5
set ::NF5   20
set ::CC    32.5  ;# Miller MIM side
set ::LZ    5     ;# nulling resistor length
set ::CPW   66    ;# cascode-gate MIM, 1 pF, as low as the cascode row
set ::CPL   7.5
set ::CC2   41.7  ;# switched Miller MIM side (kniva_ccsw)
set ::LZ2   6.5   ;# its nulling resistor length

# ----------------------------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------------------------
set ::GAP   1.0   ;# between device cells
set ::GAPIN 8.0   ;# before the sampling switch: in 13 um from xt
set ::TP    0.9   ;# metal4 track and metal3 spine pitch
# row offsets: array, switches, drivers, logic, OTA rows; set so that no two metal3 wires of
# different nets meet in a channel
set ::ROWDX {7.81 0.8 3.5 1.05 0.5 0 0 0 0 0 0 0 0 0}
set ::portnets {in vref bus vbp smp rst grp trk vdda vssa}
set ::leftnets {o vdda bus trk rst smp}
# Drawing primitives (microns, on the 5 nm grid)
# ----------------------------------------------------------------------------------------------
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
               [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}

# centred rectangle
proc crect {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# vias: cut area as Magic draws it, metal enclosures on the long sides
proc via1 {x y} { crect via1 $x $y 0.26 0.26; crect m1 $x $y 0.36 0.26; crect m2 $x $y 0.38 0.38 }
proc via2 {x y} { crect via2 $x $y 0.28 0.28; crect m2 $x $y 0.38 0.38; crect m3 $x $y 0.50 0.50 }
proc via3 {x y} { crect via3 $x $y 0.32 0.32; crect m3 $x $y 0.50 0.50; crect m4 $x $y 0.50 0.50 }
proc via4 {x y} { crect via4 $x $y 1.18 1.18; crect m4 $x $y 1.42 1.42; crect m5 $x $y 1.66 1.66 }

set ::WM3 0.40
set ::WM4 0.40
proc vwire {layer x y1 y2 {w 0.40}} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }
proc hwire {layer y x1 x2 {w 0.40}} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }

# ----------------------------------------------------------------------------------------------
# Transistors from the kit's generators
# ----------------------------------------------------------------------------------------------
# rectangles of one saved cell, by layer, in microns
proc mag_rects {file} {
    set rects [dict create]
    set layer ""
    set fh [open $file r]
    foreach line [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a/200.0}] [expr {$b/200.0}] [expr {$c/200.0}] [expr {$d/200.0}]]
        }
    }
    close $fh
    return $rects
}

# One device a cell, centred on its origin. Gate contacts all on top, joined by one poly, li
# and metal1 bar; drains (even columns) on a metal2 bar that leaves on the left, sources (odd
# columns) on one that leaves on the right; body from the guard ring's lower side.
# Pins: G above the gate bar (clear of narrow drains), B bottom centre, D left, S right; each where an m3 wire lands.
set ::pins [dict create]
proc device {type w l nf {dlen 0}} {
    set cell [string map {. p} "d_${type}_w${w}_l${l}_f${nf}"]
    if {$dlen > 0} { append cell [string map {. p} "_d$dlen"] }
    if {[dict exists $::pins $cell]} { return $cell }
    load $cell -quiet
    box values 0 0 0 0
    set p [dict merge [sky130::${type}_defaults] \
        [list w $w l $l nf $nf topc 1 botc 0 min_allc 0 guard 1 viagb 100]]
    sky130::${type}_draw $p
    save $cell
    set r [mag_rects $cell.mag]

    # columns and gate contacts
    set cols {}
    set gcs {}
    set yb 0
    foreach c [dict get $r viali] {
        lassign $c x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        if {abs($yc) < $w / 2.0} { lappend cols [expr {($x1 + $x2) / 2.0}] }
        if {$yc < $yb} { set yb $yc }
    }
    set cols [lsort -real -unique $cols]
    foreach c [dict get $r polycont] { lappend gcs $c }
    set bb {1e9 1e9 -1e9 -1e9}
    dict for {layer rl} $r {
        if {$layer eq "checkpaint"} { continue }
        foreach c $rl {
            lassign $c x1 y1 x2 y2
            lassign $bb a b cc d
            set bb [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($cc,$x2)}] [expr {max($d,$y2)}]]
        }
    }
    lassign $bb bx1 by1 bx2 by2

    # gate bar
    set gx1 1e9; set gx2 -1e9
    foreach c $gcs {
        lassign $c x1 y1 x2 y2
        set gx1 [expr {min($gx1,$x1)}]; set gx2 [expr {max($gx2,$x2)}]
        set gy1 $y1; set gy2 $y2
    }
    rect poly [expr {$gx1 - 0.08}] [expr {$gy1 - 0.08}] [expr {$gx2 + 0.08}] [expr {$gy2 + 0.08}]
    rect li   [expr {$gx1 - 0.08}] $gy1 [expr {$gx2 + 0.08}] $gy2
    rect m1   [expr {$gx1 - 0.06}] [expr {$gy1 - 0.03}] [expr {$gx2 + 0.06}] [expr {$gy2 + 0.03}]
    set yg [expr {($gy1 + $gy2) / 2.0 + 0.5}]
    rect m1 -0.13 [expr {$gy1 - 0.03}] 0.13 [expr {$yg + 0.18}]
    via1 0 $yg

    # source and drain bars
    if {$nf > 1} { set yd 0.25; set ys -0.25 } else { set yd -0.1; set ys -0.1 }
    # short drain contacts: each drain column's li and metal1 beside the gates, not the
    # gate overlap, carry most of the extracted gate-drain capacitance
    if {$dlen > 0} {
        for {set i 0} {$i < [llength $cols]} {incr i 2} {
            set x [lindex $cols $i]
            foreach {e1 e2} [list [expr {-$w / 2.0 - 0.25}] [expr {$yd - $dlen / 2.0}] \
                                  [expr {$yd + $dlen / 2.0}] [expr {$w / 2.0 - 0.1}]] {
                box values [g [expr {$x - 0.14}]]um [g $e1]um [g [expr {$x + 0.14}]]um [g $e2]um
                erase metal1
                erase locali
            }
        }
    }
    # one finger: both pads low, clear of the gate bar on a narrow device
    if {$nf > 1 && $w < 0.9} { error "$cell: w under 0.9 um with several fingers" }
    set xd {}; set xs {}
    for {set i 0} {$i < [llength $cols]} {incr i} {
        set x [lindex $cols $i]
        if {$i % 2 == 0} {
            crect via1 $x $yd 0.26 0.26; crect m1 $x $yd 0.26 0.36; crect m2 $x $yd 0.26 0.36
            lappend xd $x
        } else {
            crect via1 $x $ys 0.26 0.26; crect m1 $x $ys 0.26 0.36; crect m2 $x $ys 0.26 0.36
            lappend xs $x
        }
    }
    set xdl [expr {$bx1 - 0.8}]
    set xsr [expr {$bx2 + 0.8}]
    hwire m2 $yd $xdl [expr {[lindex $xd end] + 0.13}] 0.26
    hwire m2 $ys [expr {[lindex $xs 0] - 0.13}] $xsr 0.26
    crect m2 [expr {$xdl + 0.2}] $yd 0.40 0.40
    crect m2 [expr {$xsr - 0.2}] $ys 0.40 0.40

    # body
    via1 0 $yb
    save $cell
    dict set ::pins $cell [dict create G [list 0 $yg] B [list 0 $yb] \
        D [list [expr {$xdl + 0.2}] $yd] S [list [expr {$xsr - 0.2}] $ys] \
        bbox [list [expr {$bx1 - 0.8}] $by1 [expr {$bx2 + 0.8}] $by2]]
    return $cell
}

# Place a device cell with its origin at (x, y); returns its pins in the parent
set ::ninst 0
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x]um [g $y]um
    incr ::ninst
    set out [dict create]
    dict for {k v} [dict get $::pins $cell] {
        if {$k eq "bbox"} {
            lassign $v a b c d
            dict set out bbox [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
        } else {
            dict set out $k [list [expr {[lindex $v 0] + $x}] [expr {[lindex $v 1] + $y}]]
        }
    }
    return $out
}

# poly resistor: top contact as D (leaves left), bottom as S (leaves right), ring as B
proc resistor {w l} {
    set cell [string map {. p} "d_res_w${w}_l${l}"]
    if {[dict exists $::pins $cell]} { return $cell }
    load $cell -quiet
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_generic_po_draw [dict merge [sky130::sky130_fd_pr__res_generic_po_defaults] \
        [list w $w l $l guard 1 viagb 100]]
    save $cell
    set r [mag_rects $cell.mag]
    set yt 0; set yb 0
    foreach c [dict get $r viali] {
        lassign $c x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        if {$yc < $yb} { set yb $yc }
    }
    set xr 0
    foreach c [dict get $r locali] { set xr [expr {max($xr, [lindex $c 2])}] }
    set ye [expr {$l / 2.0 + 1.6}]
    via1 0 $ye
    via1 0 -$ye
    hwire m2 $ye [expr {-$xr - 0.8}] 0 0.26
    hwire m2 -$ye 0 [expr {$xr + 0.8}] 0.26
    crect m2 [expr {-$xr - 0.6}] $ye 0.40 0.40
    crect m2 [expr {$xr + 0.6}] -$ye 0.40 0.40
    via1 0 $yb
    save $cell
    dict set ::pins $cell [dict create B [list 0 $yb] D [list [expr {-$xr - 0.6}] $ye] \
        S [list [expr {$xr + 0.6}] -$ye] bbox [list [expr {-$xr - 0.8}] [expr {$yb - 0.3}] [expr {$xr + 0.8}] [expr {-$yb + 0.3}]]]
    return $cell
}

# ----------------------------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------------------------
# one MIM a cell, from the kit's generator (top plate metal4, bottom plate metal3)
proc mim {w l} {
    set cell [string map {. p} "d_mim_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $cell] >= 0} { return $cell }
    load $cell -quiet
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l]]
    save $cell
    return $cell
}

# a single MIM with both plates brought out below it on metal3: T (top) and P (bottom)
proc mim_device {w l} {
    set cell [string map {. p} "d_cap_w${w}_l${l}"]
    if {[dict exists $::pins $cell]} { return $cell }
    set unit [mim $w $l]
    load $cell -quiet
    box values 0 0 0 0
    getcell $unit child 0 0 parent 0 0
    set yp [expr {-$l / 2.0 - 0.2}]
    set ypin [expr {$yp - 2.0}]
    vwire m4 0 [expr {-$l / 2.0 + 0.5}] $ypin 0.6
    via3 0 $ypin
    set xb [expr {-$w / 2.0}]
    vwire m3 $xb [expr {$yp + 0.5}] $ypin 0.6
    save $cell
    set xr [expr {$w / 2.0 + 0.93}]
    # bbox 1.6 um wider than the plate: other nets' metal3 keeps 1.34 um from capm
    set xr [expr {$xr + 1.6}]
    dict set ::pins $cell [dict create T [list 0 $ypin] P [list $xb $ypin] \
        bbox [list [expr {-$xr}] [expr {$ypin - 0.3}] $xr [expr {-$yp + 1.6}]]]
    dict set ::pinlayer $cell m3
    return $cell
}

# ----------------------------------------------------------------------------------------------
# Feedback array: 6 x 6 units, 4 x 4 core in a ring of dummies
# ----------------------------------------------------------------------------------------------
# Every unit has the same stubs: top plate down on metal4 at +3 um, bottom plate down on
# metal3 at -3 um, into the channel below its row (bottom trunk on metal3, top trunk on
# metal4). Trunks leave the array on metal2 in the column gaps. Unit 0 (row 2, column 2,
# one of the centre four) sends sum right on metal4 and out left on metal3, so the two never
# run side by side.
proc capbank {} {
    set cell c_capbank
    set unit [mim $::CU $::CU]
    load $cell -quiet
    set px $::CPX
    set py $::CPY
    set hx [expr {$::CU / 2.0 + 0.93}]
    set hy [expr {$::CU / 2.0 + 0.2}]
    for {set c 0} {$c < 6} {incr c} { set cx($c) [expr {($c - 2.5) * $px}] }
    for {set r 0} {$r < 6} {incr r} { set cy($r) [expr {($r - 2.5) * $py}] }
    for {set c 1} {$c < 6} {incr c} { set gx($c) [expr {($cx([expr {$c - 1}]) + $cx($c)) / 2.0}] }
    set xl [expr {$cx(0) - $hx - 1.5}]
    set xr [expr {$cx(5) + $hx + 1.5}]
    set ybot [expr {$cy(0) - $hy - 3.8}]
    set ytop [expr {$cy(5) + $hy}]

    # units and their stubs
    for {set r 0} {$r < 6} {incr r} {
        set yb($r) [expr {$cy($r) - $hy - 1.5}]
        set yt($r) [expr {$cy($r) - $hy - 2.7}]
        for {set c 0} {$c < 6} {incr c} {
            box values 0 0 0 0
            getcell $unit child 0 0 parent [g $cx($c)]um [g $cy($r)]um
            vwire m4 [expr {$cx($c) + 3}] [expr {$cy($r) - $::CU / 2.0 + 0.5}] [expr {$yt($r) - 0.25}] 0.5
            vwire m3 [expr {$cx($c) - 3}] [expr {$cy($r) - $hy + 0.5}] [expr {$yb($r) - 0.25}] 0.5
        }
    }

    # dummy ties: bars on both sides, rows 0 and 5 whole, columns 0 and 5 of the core rows
    vwire m3 $xl $ybot $ytop 0.6
    vwire m3 $xr $ybot $ytop 0.6
    foreach r {0 5} {
        hwire m4 $yt($r) $xl $xr 0.5
        hwire m3 $yb($r) $xl $xr 0.5
        via3 $xl $yt($r); via3 $xr $yt($r)
    }
    foreach r {1 2 3 4} {
        hwire m4 $yt($r) $xl [expr {$cx(0) + 3.25}] 0.5
        hwire m3 $yb($r) $xl [expr {$cx(0) - 2.75}] 0.5
        hwire m4 $yt($r) [expr {$cx(5) + 2.75}] $xr 0.5
        hwire m3 $yb($r) [expr {$cx(5) - 3.25}] $xr 0.5
        via3 $xl $yt($r); via3 $xr $yt($r)
    }

    # core trunks
    foreach r {1 3 4} {
        hwire m4 $yt($r) [expr {$cx(1) + 2.75}] [expr {$cx(4) + 3.25}] 0.5
        hwire m3 $yb($r) [expr {$cx(1) - 3.25}] [expr {$cx(4) - 2.75}] 0.5
    }
    hwire m4 $yt(2) [expr {$cx(1) + 2.75}] $gx(2) 0.5
    hwire m4 $yt(2) [expr {$cx(2) + 2.75}] $gx(3) 0.5
    hwire m4 $yt(2) [expr {$cx(3) + 2.75}] [expr {$cx(4) + 3.25}] 0.5
    hwire m3 $yb(2) [expr {$cx(1) - 3.25}] [expr {$gx(2) - 1.0}] 0.5
    hwire m3 $yb(2) [expr {$gx(2) + 1.0}] [expr {$cx(2) - 2.75}] 0.5
    hwire m3 $yb(2) [expr {$cx(3) - 3.25}] [expr {$cx(4) - 2.75}] 0.5

    # exits on metal2: {net x rows-on-top-trunk rows-on-bottom-trunk}
    set exits [list \
        [list xt  [expr {$gx(4) - 0.5}] {1 2 3 4} {}] \
        [list xb  [expr {$gx(4) + 0.5}] {} {1 2 3 4}] \
        [list xt  $gx(2)                {2} {}] \
        [list xb  [expr {$gx(2) - 1.0}] {} {2}] \
        [list o   [expr {$gx(2) + 1.0}] {} {2}] \
        [list sum $gx(3)                {2} {}]]
    set pl {}
    foreach e $exits {
        lassign $e net x trows brows
        set ytopv $ybot
        foreach r $trows { via3 $x $yt($r); via2 $x $yt($r); set ytopv [expr {max($ytopv, $yt($r))}] }
        foreach r $brows { via2 $x $yb($r); set ytopv [expr {max($ytopv, $yb($r))}] }
        vwire m2 $x $ybot $ytopv 0.3
        via2 $x $ybot
        lappend pl [list $net $x $ybot]
    }
    lappend pl [list vssa $xr $ybot]
    save $cell
    set p [dict create bbox [list [expr {$xl - 0.5}] [expr {$ybot - 0.3}] [expr {$xr + 0.5}] $ytop]]
    set i 0
    foreach q $pl {
        lassign $q net x y
        dict set p P$i [list $x $y]
        lappend ::capnets P$i $net
        incr i
    }
    dict set ::pins $cell $p
    dict set ::pinlayer $cell m3
    return $cell
}

# ----------------------------------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------------------------------
# A row is a list of devices {cell flip {PIN net dir ...}}: each pin's wire runs on metal3
# up or down into the channel next to the row, where each net has one metal4 track. A net
# in several channels gets a metal3 spine beside the rows (left or right) that joins its
# tracks.
set ::rows {}
proc row {devs} { lappend ::rows $devs }

proc pinpos {cell flip key} {
    lassign [dict get $::pins $cell $key] x y
    if {$flip} { set y [expr {-$y}] }
    return [list $x $y]
}

proc extent {cell flip} {
    lassign [dict get $::pins $cell bbox] x1 y1 x2 y2
    if {$flip} { return [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]] }
    return [list $x1 $y1 $x2 $y2]
}

proc build_rows {x0} {
    set nrow [llength $::rows]
    # channel membership: channel k lies below row k
    for {set k 0} {$k < $nrow} {incr k} { set chan($k) {} }
    set k 0
    foreach devs $::rows {
        foreach d $devs {
            lassign $d cell flip conns
            foreach {key net dir} $conns {
                set ch [expr {$dir eq "up" ? $k - 1 : $k}]
                if {$ch < 0} { error "row $k: $cell $key goes up out of the layout" }
                set side [expr {$dir eq "up" ? "below" : "above"}]
                if {![dict exists $chan($ch) $net]} { dict set chan($ch) $net {} }
                if {[lsearch [dict get $chan($ch) $net] $side] < 0} { dict lappend chan($ch) $net $side }
            }
        }
        incr k
    }
    # tracks: nets reached from above first, then from both sides, then from below; o and
    # the T-switch's mid on the top tracks and sum on the bottom one, as far apart as the
    # channel allows. in goes above o: no drop from below then crosses it, and o's track ends
    # well left of its own.
    for {set k 0} {$k < $nrow} {incr k} {
        set ord {}
        foreach want {top first above both below last} {
            dict for {net sides} $chan($k) {
                set s [expr {[llength $sides] == 2 ? "both" : [lindex $sides 0]}]
                if {$net eq "in"} { set s top }
                if {$net eq "o" || $net eq "mid"} { set s first }
                if {$net eq "sum"} { set s last }
                if {$s eq $want} { lappend ord $net }
            }
        }
        set order($k) $ord
        puts "channel $k: $ord"
    }

    # rows top down
    set y 0.0
    set ::segs {}
    set ::tracks [dict create]
    set xmax $x0
    for {set k 0} {$k < $nrow} {incr k} {
        set devs [lindex $::rows $k]
        set top -1e9; set bot 1e9
        foreach d $devs {
            lassign $d cell flip
            if {$cell eq "gap"} { continue }
            lassign [extent $cell $flip] x1 y1 x2 y2
            set top [expr {max($top, $y2)}]; set bot [expr {min($bot, $y1)}]
        }
        set yo [expr {$y - $top}]
        set x [expr {$x0 + [lindex $::ROWDX $k]}]
        foreach d $devs {
            lassign $d cell flip conns
            if {$cell eq "gap"} { set x [expr {$x + $flip}]; continue }
            lassign [extent $cell $flip] x1 y1 x2 y2
            set xo [expr {$x - $x1}]
            box values 0 0 0 0
            if {$flip} {
                getcell $cell v child 0 0 parent [g $xo]um [g $yo]um
            } else {
                getcell $cell child 0 0 parent [g $xo]um [g $yo]um
            }
            foreach {key net dir} $conns {
                lassign [pinpos $cell $flip $key] px py
                set lay [expr {[dict exists $::pinlayer $cell] ? [dict get $::pinlayer $cell] : "m2"}]
                lappend ::drops [list $net [expr {$px + $xo}] [expr {$py + $yo}] \
                    [expr {$dir eq "up" ? $k - 1 : $k}] $lay]
            }
            set x [expr {$xo + $x2 + $::GAP}]
        }
        set xmax [expr {max($xmax, $x)}]
        set ybot [expr {$yo + $bot}]
        set ty [expr {$ybot - 1.0}]
        foreach net $order($k) {
            dict set ::tracks $k $net $ty
            set ty [expr {$ty - $::TP}]
        }
        set y [expr {$ty - 0.6}]
    }
    set ::ybottom $y
    return $xmax
}

proc route {xleft xright} {
    # nets per channel, and spines
    set chans [dict create]
    foreach d $::drops {
        lassign $d net x y ch
        dict lappend chans $net $ch
    }
    set spine [dict create]
    set sl [expr {$xleft - 2.0}]
    set sr [expr {$xright + 1.0}]
    # innermost spines: in on the right, so that its track crosses no other; vdda on the
    # left, between o's spine and the rows
    set nets [lsort [dict keys $chans]]
    set nets [concat in vdda [lsearch -all -inline -not -regexp $nets {^(in|vdda)$}]]
    foreach net $nets {
        set cl [lsort -unique [dict get $chans $net]]
        if {[llength $cl] < 2 && [lsearch $::portnets $net] < 0} { continue }
        if {[lsearch $::leftnets $net] >= 0} {
            dict set spine $net $sl; set sl [expr {$sl - $::TP}]
        } else {
            dict set spine $net $sr; set sr [expr {$sr + $::TP}]
        }
    }
    set ::xspan [list [expr {$sl - 0.5}] [expr {$sr + 0.5}]]
    # tracks
    dict for {k nets} $::tracks {
        dict for {net ty} $nets {
            set xs {}
            foreach d $::drops {
                lassign $d n x y ch
                if {$n eq $net && $ch == $k} { lappend xs $x }
            }
            if {[dict exists $spine $net]} { lappend xs [dict get $spine $net] }
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            hwire m4 $ty $xa $xb $::WM4
            dict lappend ::trackx $net [list $ty $xa $xb]
        }
    }
    # drops
    set m3 {}
    foreach d $::drops {
        lassign $d net x y ch lay
        set ty [dict get $::tracks $ch $net]
        if {$lay eq "m2"} { via2 $x $y }
        vwire m3 $x $y $ty $::WM3
        via3 $x $ty
        lappend m3 [list $net $x [expr {min($y,$ty)}] [expr {max($y,$ty)}]]
    }
    # spines
    dict for {net xs} $spine {
        set ys {}
        dict for {k nets} $::tracks { if {[dict exists $nets $net]} { lappend ys [dict get $nets $net] } }
        set ya [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set yb [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        vwire m3 $xs $ya $yb $::WM3
        foreach ty $ys { via3 $xs $ty }
        lappend m3 [list $net $xs $ya $yb]
        dict set ::spinex $net [list $xs $ya $yb]
    }
    # metal3 clearance, between nets and within one (a notch)
    set bad 0
    set n [llength $m3]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $m3 $i] na xa ya1 ya2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $m3 $j] nb xb yb1 yb2
            set dx [expr {abs($xa - $xb)}]
            if {$na eq $nb && ($dx < 0.05 || $dx > 0.82)} { continue }
            if {$dx < 0.82 && $ya1 < $yb2 + 0.5 && $yb1 < $ya2 + 0.5} {
                puts "CLASH $na ($xa $ya1..$ya2) with $nb ($xb $yb1..$yb2)"
                incr bad
            }
        }
    }
    return $bad
}

# ----------------------------------------------------------------------------------------------
# Row entries
# ----------------------------------------------------------------------------------------------
set ::N  sky130_fd_pr__nfet_01v8
set ::NL sky130_fd_pr__nfet_01v8_lvt
set ::P  sky130_fd_pr__pfet_01v8
set ::PL sky130_fd_pr__pfet_01v8_lvt

# a transistor; gate and body leave on the sides the flip gives them, drain up and source down
# unless told
proc mos {type w l nf d gate s b {flip 0} {ddir ""} {sdir ""} {dlen 0}} {
    set cell [device $type $w $l $nf $dlen]
    set up [expr {$flip ? "down" : "up"}]
    set dn [expr {$flip ? "up" : "down"}]
    if {$ddir eq ""} { set ddir up }
    if {$sdir eq ""} { set sdir down }
    return [list $cell $flip [list G $gate $up B $b $dn D $d $ddir S $s $sdir]]
}

# transmission gate (kniva_tgate): gates down, both ends up to the array's channel
proc tgate {a b en enb wn nfn wp nfp} {
    set n [mos $::NL [expr {double($wn) / $nfn}] $::LSN $nfn $a $en $b vssa 1 up up]
    set p [mos $::PL [expr {double($wp) / $nfp}] $::LSP $nfp $a $enb $b vdda 1 up up]
    return [list $n $p]
}

# output T-switch (XTRK1, XTRK2, XTRKH): bus on the far left with its pins down into the
# drivers' channel, so that its track shares no channel with o, sum or in; mid and o up
proc tswitch {wn nfn wp nfp} {
    set fn [expr {double($wn) / $nfn}]
    set fp [expr {double($wp) / $nfp}]
    return [list \
        [mos $::NL $fn $::LSN $nfn bus trk_en mid vssa 1 down up] \
        [mos $::PL $fp $::LSP $nfp bus trk_enb mid vdda 1 down up] \
        [mos $::N 2 0.15 1 mid trk_enb vref vssa 1 up up] \
        [mos $::NL $fn $::LSN $nfn mid trk_en o vssa 1 up up] \
        [mos $::PL $fp $::LSP $nfp mid trk_enb o vdda 1 up up]]
}

# local driver (kniva_drv): in -> enb -> en
proc drv {in en enb wn wp} {
    set hn [expr {$wn / 2.0}]
    set hp [expr {$wp / 2.0}]
    return [list \
        [mos $::N $hn 0.15 1 $enb $in vssa vssa] \
        [mos $::P $hp 0.15 1 $enb $in vdda vdda] \
        [mos $::N [expr {$wn / ($wn > 3 ? 2.0 : 1.0)}] 0.15 [expr {$wn > 3 ? 2 : 1}] $en $enb vssa vssa] \
        [mos $::P [expr {$wp / ($wp > 3 ? 2.0 : 1.0)}] 0.15 [expr {$wp > 3 ? 2 : 1}] $en $enb vdda vdda]]
}

# ----------------------------------------------------------------------------------------------
# Integrator amplifier (kniva_ota)
# ----------------------------------------------------------------------------------------------
# Rows of the OTA under the slice's logic. The input pair is three rows of ABBA / BAAB / ABBA,
# each unit one of ni = 6 a side of nf = 10 fingers, so both sides share one centroid.
proc ota {} {
    set rows {}
    set m6 [mos $::P $::W6F 1 $::NF6L o vbp vdda vdda 0 up down $::LDC]
    set cc [list [mim_device $::CC $::CC] 0 [list T z down P o down]]
    set rz [list [resistor 0.5 $::LZ] 0 [list D o1 down S z down B vssa down]]
    lappend rows [list $m6 $m6 $m6 $m6 $cc $rz]
    lappend rows [list $m6 $m6 $m6 $m6]
    set mt [mos $::P $::W6F 1 $::NF6 tail vbpt vdda vdda]
    lappend rows [list $mt $mt $mt $mt \
        [mos $::P 6 1 2 vc vbp vdda vdda] \
        [mos $::P 6 1 2 vs vbp vdda vdda] \
        [mos $::NL 1 16 1 vbp vdda vbpt vssa]]
    lappend rows [list $mt $mt $mt $mt]
    set wf [expr {double($::WI) / $::NFI}]
    set a [mos $::PL $wf $::LI $::NFI d1 sum  tail tail]
    set b [mos $::PL $wf $::LI $::NFI p2 vref tail tail]
    lappend rows [list $a $b $b $a]
    lappend rows [list $b $a $a $b]
    lappend rows [list $a $b $b $a]
    set k2 [mos $::PL [expr {double($::WK) / $::NFK}] $::LK $::NFK o1 vcp p2 p2 0 up up]
    set ccp [list [mim_device $::CPW $::CPL] 0 [list T vcp down P tail down]]
    lappend rows [list $k2 $k2 [mos $::PL 3 1 1 vcp vcp tail tail 0 up up] $ccp]
    lappend rows [list \
        [mos $::NL [expr {$::WL / 4.0}] $::LL 4 d1 d1 vssa vssa] \
        [mos $::NL [expr {$::WL / 4.0}] $::LL 4 o1 d1 vssa vssa] \
        [mos $::NL 4 2 1 vcp vs vssa vssa] \
        [mos $::NL 4 2 1 vs vs vssa vssa] \
        [mos $::NL 1 4 1 vc vc vssa vssa] \
        [mos $::N 10 10 1 vssa vc vssa vssa]]
    set m5 [mos $::NL $::WDF $::LD $::NF5 x o1 vssa vssa]
    set m7 [mos $::NL $::WCF $::LC $::NF5 o vc x vssa 0 down up]
    lappend rows [list $m5 $m7 $m7 $m5]
    return $rows
}

# ----------------------------------------------------------------------------------------------
# Switched Miller capacitor (kniva_ccsw)
# ----------------------------------------------------------------------------------------------
# Its rows sit at the right of the OTA's, row for row: the MIM beside the load's second row,
# the park source beside the tail, switches and gate beside the cascode, mirror and driver.
proc ccsw {} {
    set cc2 [list [mim_device $::CC2 $::CC2] 0 [list T zc down P o down]]
    set r2  [list [resistor 0.5 $::LZ2] 0 [list D zs down S zc down B vssa down]]
    return [list \
        [list $r2] \
        [list $cc2] \
        [list [mos $::P 12 1 4 park vbp vdda vdda]] \
        {} {} {} {} \
        [list \
            [mos $::P 2.6 0.15 1 nor1 rst_en vdda vdda] \
            [mos $::P 2.6 0.15 1 fast grp nor1 vdda 0 up up] \
            [mos $::P 2 0.15 1 con fast vdda vdda]] \
        [list \
            [mos $::NL 5 0.15 2 o1 con zs vssa] \
            [mos $::NL 2 0.15 1 zc fast park vssa] \
            [mos $::NL 16 0.5 1 park park vssa vssa]] \
        [list \
            [mos $::N 0.65 0.15 1 fast rst_en vssa vssa] \
            [mos $::N 0.65 0.15 1 fast grp vssa vssa] \
            [mos $::N 1 0.15 1 con fast vssa vssa]]]
}

# ----------------------------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------------------------
load kniva_slice -quiet
set ::drops {}
set ::pinlayer [dict create]
set ::capnets {}

# array row: the feedback units, nets by pin
set cap [capbank]
load kniva_slice
set conns {}
foreach {key net} $::capnets { lappend conns $key $net down }
row [list [list $cap 0 $conns]]

# switches: the output T-switch leftmost, then the o side; the sum side on the right. Side
# by side, o and sum drops couple about 0.07 fF a micron, so the reset switch's nfet has its
# sum pin under sum's exit from the array (the array's offset sets that) and its pfet is
# turned round, sum on the left: only the pfet's o drop crosses sum's track. The gap keeps
# the first series switch's o drop off the array's xb, xt and o exits.
row [concat \
    [tswitch 24 3 48 6] \
    [tgate xb o ser ser_b 32 4 64 8] \
    [list [list gap 2.05]] \
    [tgate xb o ser ser_b 32 4 64 8] \
    [list \
        [mos $::NL 3 $::LSN 1 o rst_en sum vssa 1 up up] \
        [mos $::PL 3 $::LSP 2 sum rst_enb o vdda 1 up up]] \
    [tgate xb vref sh sh_b 4 2 8 2] \
    [tgate xt vref sh sh_b 4 2 8 2] \
    [tgate xt sum ser ser_b 40 8 8 2] \
    [list [list gap $::GAPIN]] \
    [tgate in sum smp_en smp_enb 4 2 8 2]]

# drivers, and the range group's non-overlap logic; the gaps keep their drops off the
# switches' gate drops
row [concat \
    [drv trk trk_en trk_enb 2 4] \
    [list [list gap 4.3]] \
    [drv rst rst_en rst_enb 1 2] \
    [drv smp smp_en smp_enb 2 4] \
    [drv a ser ser_b 6 12] \
    [list [list gap 0.9]] \
    [drv b sh sh_b 6 12]]
row [list \
    [mos $::N 0.65 0.15 1 inb grp vssa vssa] \
    [mos $::P 1.3 0.15 1 inb grp vdda vdda] \
    [mos $::N 0.65 0.15 1 a inb vssa vssa] \
    [mos $::N 0.65 0.15 1 a sh vssa vssa] \
    [mos $::P 2.6 0.15 1 na1 inb vdda vdda] \
    [mos $::P 2.6 0.15 1 a sh na1 vdda 0 up up] \
    [mos $::N 0.65 0.15 1 b grp vssa vssa] \
    [mos $::N 0.65 0.15 1 b ser vssa vssa] \
    [mos $::P 2.6 0.15 1 nb1 grp vdda vdda] \
    [mos $::P 2.6 0.15 1 b ser nb1 vdda 0 up up]]

foreach r1 [ota] r2 [ccsw] { row [concat $r1 $r2] }

load kniva_slice
set x0 0.0
set xmax [build_rows $x0]
set bad [route $x0 $xmax]
if {$bad > 0} { puts "ERROR: $bad metal3 clashes" }

# ----------------------------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------------------------
set i 0
foreach net $::portnets {
    lassign [dict get $::spinex $net] xs ya yb
    box values [g [expr {$xs - 0.2}]]um [g [expr {$yb - 0.6}]]um [g [expr {$xs + 0.2}]]um [g [expr {$yb - 0.2}]]um
    label $net c metal3
    port make [incr i]
}

select top cell
save kniva_slice
gds write kniva_slice.gds
puts "kniva_slice: [llength $::drops] pins, bbox [box values]"
quit -noprompt
