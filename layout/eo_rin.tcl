source [file join [file dirname [file normalize [info script]]] procs.tcl]

# ARRAY PLAN
# Columns 0 to 52 of res_high_po units, 1.89 apart, column 26 at the centre
# and the dummies at 0 and 52 tied to vss.
set pitch 1.89
set xo 10.0
set ys 43.0

# Halves of the trim legs and the string, from the centre out: left columns,
# right columns, far net. Each half is chained from its outer column, vin at
# the bottom of the left one, and the halves are crossed at their inner
# columns.
set halves {
    {25} {27} sw3
    {22 21} {30 31} sw2
    {20 19 18 17} {32 33 34 35} sw1
    {16 15 14 13 12 11 10 9} {36 37 38 39 40 41 42 43} vg
    {8 7 6 5 4 3 2 1} {44 45 46 47 48 49 50 51} sw0
}

proc col {c} {expr {$::xo + $c * $::pitch}}

# Metal1 joining the heads of columns a and b on side s (1 top, -1 bottom)
proc chain {a b s} {
    global hx hlo hhi ys
    rect m1 [col [expr {min($a, $b)}]]-$hx $ys+$s*$hlo [col [expr {max($a, $b)}]]+$hx $ys+$s*$hhi
}

# Bottom head of column c down on metal2 to yt, then on metal3 to y
proc drop {c y} {
    global hb yt
    set x [col $c]
    via via1 $x $hb 0.13 0.13
    run m2 $x $hb $x $yt 0.15
    via via2 $x $yt 0.2 0.2
    run m3 $x $yt $x $y
}

proc draw_rin {} {
    global hx hlo hhi hb yt ys
    set strip [part r_hp res_high_po_1p41 {w 1.41 l 42.215 guard 0}]
    device r_sw nfet_01v8_lvt {w 2.5 l 0.15 gate_to_diffcont 0.195}
    load eo_rin
    lassign [dict get $strip metal1] - - hx hhi
    set hlo [expr {[lindex [dict get $strip ppolyres] 3] + 0.025}]
    # Contact centres are snapped to the grid, because a via that rounds to
    # less than 0.26 um is skipped by the kit with only a warning.
    set hm [expr {round(($hlo + $hhi) * 100) / 200.0}]

    # LEVELS
    # Under the array: four crossing tracks, the level where drops turn to
    # metal3 and the vin line. Over it: the vin line.
    set hb [expr {$ys - $hm}]
    set ht [expr {$ys + $hm}]
    set yc [expr {$ys - $hhi - 0.6}]
    set yt [expr {$yc - 3.2}]
    set yin [expr {$yt - 0.8}]
    set ytop [expr {$ys + $hhi + 0.8}]

    # STRIPS
    for {set c 0} {$c <= 52} {incr c} {place r_hp [col $c] $ys}

    # SERIES LEGS
    # Leg 3 crosses over the top on metal2. The others cross under the
    # array on metal3, the innermost highest, so no track meets another.
    set k 0
    foreach {left right end} $::halves {
        set m [llength $left]
        foreach cols [list $left $right] {
            for {set j 0} {$j < $m - 1} {incr j} {
                chain [lindex $cols $j] [lindex $cols $j+1] [expr {($m - $j) % 2 ? -1 : 1}]
            }
        }
        set a [col [lindex $left 0]]
        set b [col [lindex $right 0]]
        if {$m % 2} {
            foreach x [list $a $b] {via via1 $x $ht 0.13 0.13}
            run m2 $a $ht $b $ht 0.15
        } else {
            set y [expr {$yc - 0.8 * $k}]
            foreach x [list $a $b] {
                via via1 $x $hb 0.13 0.13
                run m2 $x $hb $x $y 0.15
                via via2 $x $y 0.2 0.2
            }
            run m3 $a $y $b $y
            incr k
        }
        lappend ends vin [lindex $left end] $end [lindex $right end]
    }

    # MAIN LEG AND TRIM LEG 4
    # vin at the top of every unit, vg or sw4 at the bottom
    lappend ends vg 23 vg 24 sw4 26 vg 28 vg 29

    # VIN
    # The top ends reach a metal3 line over the array, the left halves' outer
    # ends a metal2 line under it, and both meet at the riser on the left.
    foreach c {23 24 26 28 29} {
        set x [col $c]
        rect m1 $x-0.2 $ht $x+0.2 $ytop+0.2
        stack $x $ytop
    }
    set xl [col -1]
    run m3 $xl $ytop [col 29] $ytop
    run m3 $xl $ytop $xl $yin
    via via2 $xl $yin 0.2 0.2
    run m2 $xl $yin [col 25] $yin
    foreach {net c} $ends {
        if {$net ne "vin"} continue
        via via1 [col $c] $hb 0.13 0.13
        run m2 [col $c] $hb [col $c] $yin 0.15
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
        if {$net in {sw0 sw1 sw2 sw3 sw4}} {
            drop $c [hook $sw $net [col $c]]
            lappend busy [col $c]
        }
    }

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
    lassign [list [expr {$xl - 1.2}] [expr {$ypin - 1.2}] [expr {max([col 52] + 2.0, $bx2 + 5.0)}] [expr {$ytop + 1.2}]] x1 y1 x2 y2
    ring $x1 $y1 $x2 $y2
    foreach c {0 52} edge [list $x1 $x2] {
        set x [col $c]
        foreach yd [list $hb $ht] {rect m1 min($x,$edge) $yd-0.3 max($x,$edge) $yd+0.3}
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
