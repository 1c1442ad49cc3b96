source [file join [file dirname [file normalize [info script]]] procs.tcl]

# ARRAY PLAN
# Columns 0 to 52 of res_high_po strips, 1.89 apart, column 26 at the
# centre and 0 and 52 dummies. The xhigh segment of column c is centred on
# the column in row B0 or B1 under the strips or T0 or T1 over them, by
# c mod 4, so each row holds a segment every fourth column and a strip
# reaches the far row through a gap of the near one.
set pitch 1.89
set rows {T0 B1 T1 B0}
set xo 10.0
set ys 58.33

# Halves of the series legs, from the centre out: left columns, right
# columns, left end, right end. Each unit joins its far end to the free end
# of the next strip.
set halves {
    {25} {27} vin sw3
    {22 21} {30 31} vin sw2
    {20 19 18 17} {32 33 34 35} vin sw1
    {16 15 14 13 12 11 10 9} {36 37 38 39 40 41 42 43} vin vg
    {8 7 6 5 4 3 2 1} {44 45 46 47 48 49 50 51} vin sw0
}

proc col {c} {expr {$::xo + $c * $::pitch}}
proc kind {c} {lindex $::rows [expr {$c % 4}]}
proc level {name} {dict get $::lv $name}

proc path {points {layer m2} {half 0.15}} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {run $layer $x1 $y1 $x2 $y2 $half}
}

# Metal1 from the segment end of column c's strip to its segment
proc tie {c} {
    set r [kind $c]
    set x [col $c]
    set yn [level near$r]
    set yh [level head[string index $r 0]]
    rect m1 $x-0.25 min($yn,$yh) $x+0.25 max($yn,$yh)
}

# Metal2 from the far end of column c's segment to the free end of the
# strip beside it on side s, through the gaps of the segment rows
proc link {c s} {
    set r [kind $c]
    set side [string index $r 0]
    set x [col $c]
    set xg [expr {$x + $s * 3.33}]
    set points [list [expr {$x + $s * 2.4}] [level far$r] $xg [level far$r]]
    if {[string index $r 1]} {
        lappend points $xg [level mid$side]
        set xg [expr {$x + $s * 0.45}]
        lappend points $xg [level mid$side]
    }
    set xn [col [expr {$c + $s}]]
    lappend points $xg [level chan$side] $xn [level chan$side] $xn [level head$side]
    path $points
    via via1 [lindex $points 0] [lindex $points 1] 0.13 0.13
    via via1 $xn [level head$side] 0.13 0.13
}

# Free strip ends of columns a and b joined on a metal3 track at y
proc cross {a b side y} {
    foreach c [list $a $b] {
        set x [col $c]
        via via1 $x [level head$side] 0.13 0.13
        run m2 $x [level head$side] $x $y 0.15
        via via2 $x $y 0.2 0.2
    }
    run m3 [col $a] $y [col $b] $y
}

# Far end of column c up to metal3, run on to y
proc drop {c y} {
    set x [col $c]
    set yf [level far[kind $c]]
    stack $x $yf
    run m3 $x $yf $x $y
}

proc draw_rin {} {
    global lv ys
    set strip [part r_hp res_high_po_1p41 {w 1.41 l 33.66 guard 0}]
    set segment [part r_xp res_xhigh_po_5p73 {w 5.73 l 5.5 guard 0}]
    device r_sw nfet_01v8_lvt {w 2.5 l 0.15 gate_to_diffcont 0.195}
    load eo_rin
    lassign [dict get $strip metal1] - - hx hhi
    set hlo [expr {[lindex [dict get $strip ppolyres] 3] + 0.025}]
    lassign [dict get $segment metal1] - - sx shi
    set slo [lindex [dict get $segment xpolyres] 3]
    # Contact centres are snapped to the grid, because a via that rounds to
    # less than 0.26 um is skipped by the kit with only a warning.
    set hm [expr {round(($hlo + $hhi) * 100) / 200.0}]
    set sm [expr {round(($slo + $shi) * 100) / 200.0}]

    # LEVELS
    # Below the strips: four crossing tracks, the link level, row B0, the
    # level between the rows, row B1. Above: one crossing track, the link
    # level, rows T0 and T1.
    set yb [expr {$ys - $hhi}]
    set lv [dict create headB [expr {$ys - $hm}] headT [expr {$ys + $hm}] chanB [expr {$yb - 3.8}] chanT [expr {$ys + $hhi + 1.4}]]
    set y(B0) [expr {[level chanB] - 0.5 - $shi}]
    set y(B1) [expr {$y(B0) - 2 * $shi - 1.2}]
    set y(T0) [expr {[level chanT] + 0.5 + $shi}]
    set y(T1) [expr {$y(T0) + 2 * $shi + 1.2}]
    dict set lv midB [expr {$y(B0) - $shi - 0.6}]
    dict set lv midT [expr {$y(T0) + $shi + 0.6}]
    foreach r {B0 B1} {dict set lv near$r [expr {$y($r) + $sm}]; dict set lv far$r [expr {$y($r) - $sm}]}
    foreach r {T0 T1} {dict set lv near$r [expr {$y($r) - $sm}]; dict set lv far$r [expr {$y($r) + $sm}]}
    set yin [expr {$y(B1) - $shi - 0.7}]
    set ytop [expr {$y(T1) + $shi + 0.7}]

    # STRIPS AND SEGMENTS
    # The dummy column at each end and one dummy segment at each end of
    # every segment row are tied to vss.
    for {set c 0} {$c <= 52} {incr c} {
        place r_hp [col $c] $ys
        place r_xp [col $c] $y([kind $c])
        tie $c
    }
    set dummies {-3 -2 -1 53 54 55}
    foreach c $dummies {place r_xp [col $c] $y([kind $c])}

    # SERIES LEGS
    set k 0
    foreach {left right start end} $::halves {
        foreach cols [list $left $right] {
            foreach a [lrange $cols 0 end-1] b [lrange $cols 1 end] {link $a [expr {$b - $a}]}
        }
        set a [lindex $left 0]
        set b [lindex $right 0]
        if {[string index [kind $a] 0] eq "B"} {
            cross $a $b T [expr {$ys + $hhi + 0.6}]
        } else {
            cross $a $b B [expr {$yb - 0.6 - 0.8 * $k}]
            incr k
        }
        lappend ends $start [lindex $left end] $end [lindex $right end]
    }

    # MAIN LEG AND TRIM LEG 4
    # Each main pair is a loop: vin on the T0 far end and the B strip's
    # free end, vg on the B far end and the T0 strip's free end.
    foreach {t b} {24 23 28 29} {
        link $t [expr {$b - $t}]
        link $b [expr {$t - $b}]
        lappend ends vg $b
    }
    # sw4 from the centre strip down through both gaps of rows B0 and B1
    set x [col 26]
    via via1 $x [level headB] 0.13 0.13
    set x1 [expr {[col 25] + 0.45}]
    set x2 [expr {[col 27] - 0.45}]
    path [list $x [level headB] $x [level chanB] $x1 [level chanB] $x1 [level midB] $x2 [level midB] $x2 $yin [col 28] $yin]
    via via2 [col 28] $yin 0.2 0.2
    foreach c {24 26 28} {drop $c $ytop}

    # VIN
    # Far ends in row B1 reach a metal2 line under the array, the top ends
    # a metal3 line over it, and both meet at the riser on the left.
    set xl [col -5]
    run m3 $xl $ytop [col 28] $ytop
    run m3 $xl $ytop $xl $yin
    via via2 $xl $yin 0.2 0.2
    run m2 $xl $yin [col 25] $yin
    foreach {net c} $ends {
        if {$net ne "vin"} continue
        via via1 [col $c] [level farB1] 0.13 0.13
        run m2 [col $c] [level farB1] [col $c] $yin 0.15
    }

    # SWITCHES
    # One diffusion under the array, trim leg 4's switch at the left next
    # to the main leg. The drains reach their tracks under the diffusion.
    set nets {V {vg vg vg} A {trim4 sw4 vg} B {trim3 sw3 vg} C {trim2 sw2 vg} D {trim1 sw1 vg} E {trim0 sw0 vg} W {sw0 sw0 sw0}}
    set pattern "V A16 B8 C4 D2 E W"
    dict with ::shape(r_sw) {}
    set y0 [expr {$yin - 1.0 - ($py2 - $dy1 + 4.9)}]
    set sw [centred r_sw [col 26] $y0 $pattern $nets tap vss order {vg} widths {vg 1.0} \
        under {sw4 sw3 sw2 sw1 sw0} bus ""]
    set busy {}
    foreach {net c} $ends {
        if {$net in {sw0 sw1 sw2 sw3}} {
            drop $c [hook $sw $net [col $c]]
            lappend busy [col $c]
        }
    }
    run m3 [col 28] $yin [col 28] [hook $sw sw4 [col 28]]
    lappend busy [col 28]

    # TRIM PINS
    set ypin [expr {[lindex [dict get $sw bar] 0] - 0.8}]
    set trims {}
    foreach net {trim4 trim3 trim2 trim1 trim0} k {0 1 2 3 4} {
        set x [expr {[dict get $sw x0] + 0.5 + 1.2 * $k}]
        run m3 $x [hook $sw $net $x] $x $ypin
        dict set trims $net $x
        lappend busy $x
    }

    # VG BUS
    # Metal4 over the switches, from the force pin on the left to the sense
    # stub on the right, where the main leg and the switches have all joined
    # the bus. The string's end comes in on metal2 under the right end.
    set yv [mid [dict get $sw tracks vg]]
    set bx1 [expr {[dict get $sw left] - 0.5}]
    set bx2 [expr {[dict get $sw right] + 2.0}]
    set by1 [expr {$yv - 0.4}]
    set by2 [expr {$yin - 0.3}]
    set yd [expr {$by2 - 0.5}]
    rect m4 $bx1 $by1 $bx2 $by2
    for {set x [expr {[dict get $sw x0] + 0.5}]} {$x < [dict get $sw x1] - 0.3} {set x [expr {$x + 1.2}]} {
        if {[llength [lmap b $busy {expr {abs($b - $x) < 0.8 ? $b : [continue]}}]]} continue
        hook $sw vg $x
        via via3 $x $yv 0.2 0.2
    }
    foreach {net c} $ends {
        if {$net ne "vg"} continue
        if {[col $c] < $bx2} {
            drop $c $yd
            via via3 [col $c] $yd 0.2 0.2
            continue
        }
        set xe [expr {$bx2 - 0.4}]
        drop $c $yin
        via via2 [col $c] $yin 0.2 0.2
        run m2 $xe $yin [col $c] $yin
        via via2 $xe $yin 0.2 0.2
        run m3 $xe $yin $xe $yd
        via via3 $xe $yd 0.2 0.2
    }
    set ym [expr {($by1 + $by2) / 2.0}]
    run m4 $bx2 $ym $bx2+4.0 $ym 0.2

    # GUARD RING
    # A p+ ring 0.53 wide round the block. The dummies and the switch
    # row's tap reach it on metal1.
    lassign [list [expr {[col -5] - 1.2}] [expr {$ypin - 1.2}] [expr {[col 55] + 5.0}] [expr {$ytop + 1.2}]] x1 y1 x2 y2
    foreach {a b c d} {$x1 $y1 $x2 $y1+0.53  $x1 $y2-0.53 $x2 $y2
                       $x1 $y1+0.53 $x1+0.53 $y2-0.53  $x2-0.53 $y1+0.53 $x2 $y2-0.53} {
        tap 0 $a $b $c $d
    }
    foreach c {0 52} edge [list $x1 $x2] {
        set x [col $c]
        foreach yd [list [level headB] [level headT] [level farT0]] {rect m1 min($x,$edge) $yd-0.3 max($x,$edge) $yd+0.3}
    }
    foreach c $dummies {
        set x [col $c]
        set edge [expr {$c < 0 ? $x1 : $x2}]
        foreach yd [list [level near[kind $c]] [level far[kind $c]]] {rect m1 min($x,$edge) $yd-0.3 max($x,$edge) $yd+0.3}
    }
    set xt [expr {[dict get $sw left] + 0.2}]
    rect m1 $xt-0.2 $y1 $xt+0.2 [lindex [dict get $sw bar] 1]

    # PINS
    set xs [expr {$x2 - 0.265}]
    stack $xs $y1+2.0 0.2
    rect m1 $x2-0.53 $y1 $x2 $y1+2.4
    set index 0
    foreach {name layer x yp half} [list \
        vin m3 $xl [expr {$yin + 3.0}] 0.3 \
        vg m4 [expr {$bx1 + 0.5}] $ym 0.5 \
        vg m4 [expr {$bx2 + 3.8}] $ym 0.2 \
        trim0 m3 [dict get $trims trim0] $ypin 0.3 \
        trim1 m3 [dict get $trims trim1] $ypin 0.3 \
        trim2 m3 [dict get $trims trim2] $ypin 0.3 \
        trim3 m3 [dict get $trims trim3] $ypin 0.3 \
        trim4 m3 [dict get $trims trim4] $ypin 0.3 \
        vss m3 $xs $y1+2.0 0.3] {
        pin $name $layer $x $yp $half
        if {$name ne "vg" || $x < $bx2} {incr index}
        port index $index
    }
    dict set ::at outline [list $x1 $y1 $x2 $y2]
}

# BUILD
# Run in build/layout after eo_core and eo_bias; every cell here is named
# r_ so that none replaces one of theirs.
if {[catch {
    snap internal
    draw_rin
    load eo_rin
    save eo_rin
    gds write eo_rin.gds
    lassign [dict get $at outline] x1 y1 x2 y2
    puts [format "layout: eo_rin %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
} message]} {
    puts "layout: failed: $message"; puts $::errorInfo
    quit -noprompt
}
puts "layout: done"
quit -noprompt
