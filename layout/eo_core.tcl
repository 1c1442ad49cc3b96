source [file join [file dirname [file normalize [info script]]] procs.tcl]

# EO_OUTPUT
# Bottom to top: the res_high_po array (degeneration, replica and shift
# units), four sink rows, and the common-gate row with the power-down switch.
proc draw_output {xc ya} {
    global at
    device sink nfet_01v8_lvt {w 4 l 0.6}
    device cg nfet_01v8_lvt {w 5 l 0.15 nf 60 botc 1 viasrc 100 viadrn 100}
    device pd nfet_01v8 {w 2 l 0.15}
    set boxes [part unit res_high_po_1p41 {w 1.41 l 42.21 guard 0}]
    lassign [dict get $boxes metal1] - - hx hhi
    set hlo [expr {[lindex [dict get $boxes ppolyres] 3] + 0.025}]
    load eo_core

    # RESISTOR ARRAY
    # The replica and shift units sit at the centre among the degeneration
    # units; the dummies at the ends are shorted to vss.
    set roles [concat d [lrepeat 17 deg] sh1 rep1 deg rep2 sh2 [lrepeat 17 deg] d]
    set pitch 1.89
    set xr0 [expr {$xc - ([llength $roles] - 1) * $pitch / 2.0}]
    set xr1 [expr {$xr0 + ([llength $roles] - 1) * $pitch}]
    set yr [expr {$ya + $hhi + 2.3}]
    set hm [expr {($hlo + $hhi) / 2.0}]
    set hh [expr {($hhi - $hlo) / 2.0}]
    for {set i 0} {$i < [llength $roles]} {incr i} {
        set role [lindex $roles $i]
        set x [expr {$xr0 + $i * $pitch}]
        place unit $x $yr
        set xunit($role) $x
        if {$role eq "deg"} {via via1 $x $yr+$hm 0.5 $hh-0.2}
        if {$role in {deg d}} {via via1 $x $yr-$hm 0.5 $hh-0.2}
        if {$role eq "d"} {rect m1 $x-$hx $yr-$hhi $x+$hx $yr+$hhi}
    }
    rect m2 $xr0+$pitch-$hx $yr+$hlo+0.1 $xr1-$pitch+$hx $yr+$hhi-0.1
    foreach layer {m2 m3} {rect $layer $xr0-$hx $yr-$hhi+0.1 $xr1+$hx $yr-$hlo-0.1}
    for {set x $xr0} {$x < $xr1} {set x [expr {$x + 4 * $pitch}]} {via via2 $x $yr-$hm 0.4 $hh-0.3}
    dict set at vss_bus [list [expr {$yr - $hhi + 0.1}] [expr {$yr - $hlo - 0.1}]]
    foreach {a b depth} {rep1 rep2 24.4 sh1 sh2 25.1} {
        foreach x [list $xunit($a) $xunit($b)] {rect m1 $x-0.2 $yr-$depth $x+0.2 $yr-$hhi+0.05}
        rect m1 $xunit($a)-0.2 $yr-$depth $xunit($b)+0.2 $yr-$depth+0.4
    }

    # SINK ROWS
    # Each row is one diffusion with a dummy at each end. The replica row
    # has the replica between five dummies on a diffusion of its own at the
    # centre, because a dummy between sink and replica strips would join
    # sdeg to nreps.
    set nets {K {nsink vg sdeg} D {sdeg sdeg sdeg} R {nrep nrepd nreps} E {nreps nreps nreps}}
    set options {tap vss order {sdeg vg} widths {sdeg 1.0 vg 1.0} lines {nsink sdeg}}
    set y [expr {$yr + $hhi + 2.2}]
    set pieces {}
    foreach count {36 16 36 36} {
        if {$count > 20} {
            lappend pieces [centred sink $xc $y "D K$count D" $nets {*}$options]
        } else {
            set middle [span sink "E5 R2 E5"]
            set x [expr {$xc - $middle / 2.0 - 2.0 - [span sink "D K$count D"]}]
            lappend pieces [row sink $x $y "D K$count D" $nets {*}$options]
            set replica [centred sink $xc $y "E5 R2 E5" $nets tap vss order {nreps nrepd} lines {nrep nreps}]
            lappend pieces [row sink [expr {$xc + $middle / 2.0 + 2.0}] $y "D K$count D" $nets {*}$options side right]
        }
        set y [above [lindex $pieces end]]
    }

    # replica and shift units up to the replica row, rep2 to the vss tap
    rect m1 $xunit(rep2)-0.3 $yr+$hhi-0.05 $xunit(rep2)+0.3 [lindex [dict get [lindex $pieces 0] bar] 0]+0.1
    set yv [expr {$yr + $hhi + 0.85}]
    foreach role {sh1 rep1 sh2} net {nrep nreps nrepd} {
        set x $xunit($role)
        rect m1 $x-0.2 $yr+$hhi-0.05 $x+0.2 $yv+0.25
        stack $x $yv
        run m3 $x $yv $x [set yt [hook $replica $net $x]]
        dict set at $net [list $x $yt]
    }

    # sdeg down to the array, vg up to the common gate, nsink on both sides
    foreach dx {-14 -8 8 14} {
        set x [expr {$xc + $dx}]
        set ys [riser $x [across $x $pieces] sdeg 0.5]
        via via2 $x $yr+$hm 0.44 $hh-0.2
        run m3 $x $yr+$hm $x [tcl::mathfunc::max {*}$ys] 0.5
    }
    set x [expr {$xc - 20.5}]
    set ys [riser $x [lmap r $pieces {expr {[dict get $r x0] < $x + 4 ? $r : [continue]}}] nsink]
    dict set at nsink [list $x [tcl::mathfunc::min {*}$ys]]
    riser [expr {$xc + 15.5}] [lrange $pieces 2 3] nsink

    # COMMON GATE
    # Gate contacts alternate top and bottom; both bars are joined at the
    # ends, and the metal2 strap over the top bar carries v3 to the right.
    dict with ::shape(cg) {}
    set y0 [expr {$y + 0.56}]
    set x0 [expr {$xc - ($nf * $pitch + 0.29) / 2.0}]
    set x1 [expr {$x0 + $nf * $pitch + 0.29}]
    set y1 [expr {$y0 + $w}]
    place cg [expr {$x0 - $dx1}] [expr {$y0 - $dy1}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + 0.145 + $k * $pitch}]
        set yc [expr {$y0 + ($k % 2 ? 3.58 : 1.42)}]
        rect m1 $x-0.13 $yc-0.74 $x+0.13 $yc+0.74
        rect via1 $x-0.13 $yc-0.68 $x+0.13 $yc+0.68
    }
    foreach yc {1.42 3.58} {rect m2 $x0-0.05 $y0+$yc-0.75 $x1+0.05 $y0+$yc+0.75}
    rect m1 $x0-0.7 $y1+0.16 $x1+0.7 $y1+0.56
    rect m1 $x0-0.7 $y0-0.56 $x1+0.7 $y0-0.16
    foreach x [list $x0-0.5 $x1+0.5] {rect m1 $x-0.2 $y0-0.56 $x+0.2 $y1+0.56}
    for {set x [expr {$x0 + 0.5}]} {$x < $x1} {set x [expr {$x + 2.0}]} {rect via1 $x-0.13 $y1+0.23 $x+0.13 $y1+0.49}
    tap 0 $x0-0.3 $y0-1.44 $x1+0.3 $y0-0.91
    lappend ::taps left [dict create bar [list [expr {$y0 - 1.44}] [expr {$y0 - 0.91}]] left [expr {$x0 - 0.3}] right [expr {$x1 + 0.3}] p 0]
    foreach dx {-11 11} {
        set x [expr {$xc + $dx}]
        set ys [riser $x [across $x $pieces] vg 0.5]
        via via2 $x $y0+1.42 0.44 0.65
        run m3 $x [tcl::mathfunc::min {*}$ys] $x $y0+1.42 0.5
    }
    dict set at vg [list [expr {$xc - 11}] [expr {$y0 + 1.42}]]
    set yo [expr {$y1 + 2.5}]
    foreach x [list [expr {$xc - 6}] $xc [expr {$xc + 6}]] {
        via via2 $x $y0+3.58 0.44 0.65
        run m3 $x $y0+3.58 $x $yo 0.5
        via via3 $x $yo 0.44 0.44
    }
    rect m4 $xc-7 $yo-1 $xc+7 $yo+1
    dict set at out [list [expr {$xc - 7}] $yo]

    # POWER-DOWN SWITCH
    # Its tap reaches the common-gate tap round the end of the gate bars.
    set xp [expr {$x1 + 3.0}]
    set pdrow [row pd $xp [expr {$y0 + 1.5}] "P" {P {pd v3 vss}} tap vss bus ""]
    set xv [expr {$xp + 1.5}]
    rect m2 $x0-0.7 $y1+0.11 $xv+2 $y1+0.61
    via via2 $xv $y1+0.36 0.14 0.19
    run m3 $xv [hook $pdrow v3 $xv] $xv $y1+0.36
    set xq [expr {[dict get $pdrow left] + 0.1}]
    rect m1 $xq-0.2 $y0-1.44 $xq+0.2 [lindex [dict get $pdrow bar] 1]
    rect m1 $x1+0.3 $y0-1.44 $xq+0.2 $y0-0.91
    dict set at pd [list [expr {$xp - 1.0}] [hook $pdrow pd [expr {$xp - 1.0}]]]
    dict set at gate [list [expr {$xv + 2.0}] [expr {$y1 + 0.11}] [expr {$y1 + 0.61}]]
    dict set at output_top [expr {$y1 + 0.61}]
}

# STAGE 1
# The input pair is folded into two rows around its mirror, the halves
# crossed between the rows so that each drain track covers half a row. The
# tail stands beside the mirror in an n-well joined to the upper row's.
proc draw_stage1 {x0 y0} {
    global at
    device s1_pair pfet_01v8_lvt {w 8 l 1.2}
    device s1_tail pfet_01v8_lvt {w 4 l 1}
    device s1_load nfet_01v8_lvt {w 3.5 l 3}
    load eo_core
    set nets {A {vgs v1r tail1} B {vref v1 tail1} D {tail1 tail1 tail1}}
    set options {tap vdd order {tail1 v1 v1r} widths {v1 0.3 v1r 0.3} lines {vgs vref tail1}}
    set low [row s1_pair $x0 $y0 "D A16 B14 D" $nets {*}$options]
    set x1 [dict get $low x1]
    set mirror [centred s1_load [expr {($x0 + $x1) / 2.0}] [above $low] "D B A A B D" \
        {A {v1r v1r vss} B {v1r v1 vss} D {v1 v1 v1}} tap vss order {v1 v1r} widths {v1 0.3 v1r 0.3} lines {v1r v1}]
    set tail [row s1_tail [expr {$x1 - 0.5 - [span s1_tail "E T6 E"]}] [above $low] "E T6 E" \
        {T {pb tail1 vdd} E {vdd vdd vdd}} tap vdd order {tail1} lines {pb vdd} side right bus ""]
    set y [expr {max([dict get $mirror top], [dict get $tail top]) + 1.2}]
    set high [row s1_pair $x0 $y "D B16 A14 D" $nets {*}$options]
    rect nwell [dict get $tail x0]-0.5 [dict get $tail y1] [dict get $tail x1]+0.5 $y-0.9
    set x [expr {[dict get $tail x1] + 0.6}]
    rect m1 $x-0.2 [lindex [dict get $tail bar] 0] $x+0.2 [lindex [dict get $high bar] 1]

    # drains to the mirror and on to stage 2, inputs and tail at the ends
    set xb [expr {$x0 + 0.145 + 17 * [dict get $::shape(s1_pair) pitch]}]
    foreach net {v1r v1} dx {-0.6 0.6} {
        set x [expr {$xb + $dx}]
        dict set at $net [list $x [lindex [riser $x [list $low $mirror $high] $net] end]]
    }
    riser [expr {$x1 + 1.0}] [list $low $high $tail] tail1
    foreach net {vgs vref} dx {-2.0 -2.8} {
        set x [expr {$x0 + $dx}]
        dict set at $net [list $x {*}[riser $x [list $low $high] $net]]
    }
    set x [expr {$x1 + 2.5}]
    dict set at pb1 [list $x [hook $tail pb $x]]
    dict set at stage1_top [dict get $high top]
    dict set at stage1_bottom [lindex [dict get $low bar] 0]
}

# STAGE 2
# Bottom to top: both tails on one diffusion, the feedforward pair beside
# the input pair (their drain tracks run straight on from one to the other),
# and the mirror. The stage-3 followers stand beside the mirror, so that v2
# and v2r stay short; f2 and f2r run over to stage 3 instead.
proc draw_stage2 {xc y0} {
    global at
    device s2_tail pfet_01v8_lvt {w 4 l 1}
    device s2_ff pfet_01v8_lvt {w 8 l 0.5}
    device s2_pair pfet_01v8_lvt {w 8 l 0.35}
    device s2_load nfet_01v8_lvt {w 6 l 1}
    load eo_core
    set pairs {D A4 B8 A8 B8 A4 D}
    set ffs {D F2 G2 F2 G4 F2 D}
    set xp [expr {$xc - [span s2_pair $pairs] / 2.0}]
    set xf [expr {$xp - 2.5 - [span s2_ff $ffs]}]
    set tail [centred s2_tail [expr {($xf + $xp + [span s2_pair $pairs]) / 2.0}] $y0 "E T6 U6 T6 E" \
        {T {pb tail2 vdd} U {pb ftail vdd} E {vdd vdd vdd}} tap vdd order {tail2 ftail} lines {pb vdd}]
    set ff [row s2_ff $xf [above $tail] $ffs {F {vgs v2r ftail} G {vref v2 ftail} D {ftail ftail ftail}} \
        tap vdd order {ftail v2r v2} widths {v2r 0.3 v2 0.3} lines {vgs vref ftail}]
    set pair [row s2_pair $xp [above $tail] $pairs {A {v1 v2r tail2} B {v1r v2 tail2} D {tail2 tail2 tail2}} \
        tap vdd order {tail2 v2r v2} widths {v2r 0.3 v2 0.3} lines {v1 v1r tail2}]
    foreach net {v2r v2} {
        lassign [dict get $ff tracks $net] a b c d
        rect m2 $c $b [lindex [dict get $pair tracks $net] 0] $d
    }
    set mirror [centred s2_load [expr {$xc + 6.0}] [above $pair] "D B2 A4 B2 D" \
        {A {v2r v2r vss} B {v2r v2 vss} D {vss vss vss}} tap vss order {v2 v2r} widths {v2 0.3 v2r 0.3} lines {v2r vss} side right]

    # tails, inputs from stage 1 and drains to the mirror
    riser [expr {[dict get $ff x1] + 0.8}] [list $tail $ff] ftail
    riser [expr {$xc + 4.0}] [list $tail $pair] tail2
    foreach net {v1r v1} {
        lassign [dict get $at $net] x y
        run m3 $x $y $x [set ya [hook $pair $net $x]]
        dict set at $net [list $x $ya]
    }
    foreach net {vgs vref} {
        lassign [dict get $at $net] x ya yb
        run m3 $x $yb $x [hook $ff $net $x]
    }
    foreach net {v2r v2} dx {5.5 6.5} {riser [expr {$xc + $dx}] [list $pair $mirror] $net}
    dict set at stage2_tail $tail
    dict set at stage2_top [dict get $mirror top]

    # FOLLOWERS
    set x1 [dict get $mirror x1]
    set r [row s3_follow [expr {$x1 + 4.2}] [expr {[dict get $mirror y0] - 1.0}] "D F4 G8 F4 D" \
        {F {v2 vss f2} G {v2r vss f2r} D {vss vss vss}} tap vdd order {vss f2 f2r} \
        widths {vss 0.8} lines {v2 v2r vss} side right bus ""]

    # gates from the mirror drains, drains to the mirror's tap
    foreach net {v2r v2} dx {2.2 3.6} {
        set x [expr {$x1 + $dx}]
        dict set at $net [list $x [lindex [riser $x [list $mirror $r] $net] end]]
    }
    set x [expr {$x1 + 2.9}]
    run m3 $x [strap $mirror $x 0.26] $x [hook $r vss $x]

    # f2 and f2r over to stage 3, the n-well tap through the source row
    set xr [dict get $r x1]
    foreach net {f2 f2r} dx {1.3 2.0} {
        set x [expr {$xr + $dx}]
        lassign [dict get $at $net] xs ys
        via via2 $x $ys 0.14 0.14
        run m3 $x $ys $x [hook $r $net $x]
        run m2 $x $ys $xs $ys
    }
    set x [expr {$xr + 2.9}]
    run m3 $x [strap [dict get $at sourcerow] $x] $x [strap $r $x]
}

# STAGE 3
# Bottom to top: the tail rows, the input pair in two crossed rows, the
# mirror load, the power-down switches of the follower outputs and the
# follower current sources.
proc draw_stage3 {xc y0 xv} {
    global at
    device s3_tail nfet_01v8_lvt {w 4 l 2}
    device s3_pair nfet_01v8_lvt {w 5 l 0.3}
    device s3_load pfet_01v8_lvt {w 5 l 0.42}
    device s3_follow pfet_01v8_lvt {w 5 l 0.35}
    device s3_source pfet_01v8_lvt {w 4 l 1}
    device s3_off nfet_01v8 {w 0.42 l 0.15}
    load eo_core
    set y $y0
    set tailrows {}
    foreach pattern [lrepeat 6 {E T20 E}] {
        lappend tailrows [centred s3_tail $xc $y $pattern {T {nb tail3 vss} E {vss vss vss}} \
            tap vss order {tail3} widths {tail3 1.0} lines {nb vss} bus right]
        set y [above [lindex $tailrows end]]
    }
    set pairrows {}
    foreach pattern {{D N8 M14 N8 D} {D M8 N14 M8 D}} {
        lappend pairrows [centred s3_pair $xc $y $pattern {N {f2 v3 tail3} M {f2r d3 tail3} D {tail3 tail3 tail3}} \
            tap vss order {tail3 v3 d3} widths {tail3 0.8 v3 0.8} lines {f2 f2r tail3} bus right]
        set y [above [lindex $pairrows end]]
    }
    set loadrow [centred s3_load $xc [expr {$y + 0.8}] "D P6 R12 P6 D" {P {d3 v3 vdd} R {d3 d3 vdd} D {vdd vdd vdd}} \
        tap vdd order {v3 d3} widths {v3 0.8} lines {d3 vdd} bus right]
    set y [above $loadrow 2.0]
    set offrows [lmap net {f2 f2r} dx {-5.0 4.3} {row s3_off [expr {$xc + $dx}] $y "X" [list X [list pd $net vss]] start $net tap vss bus right}]
    lassign [dict get [lindex $offrows 0] lines pd] a b c d
    rect m2 $c $b [lindex [dict get [lindex $offrows 1] lines pd] 0] $d
    dict set at pd3 [list [expr {$xc + 8.5}] [hook [lindex $offrows 1] pd [expr {$xc + 8.5}]]]
    set sourcerow [centred s3_source $xc [above [lindex $offrows 1] 2.0] "D S8 U16 S8 D" \
        {S {pbf f2 vdd} U {pbf f2r vdd} D {vdd vdd vdd}} tap vdd order {f2 f2r} lines {pbf vdd} bus right]

    # tail node, mirror, follower outputs up to their lines from the followers
    foreach dx {-6 6} {riser [expr {$xc + $dx}] [concat $tailrows $pairrows] tail3 0.5}
    riser [expr {$xc + 3}] [concat $pairrows [list $loadrow]] d3
    foreach net {f2 f2r} dx {-1.5 1.5} dy {0.5 1.3} {
        set x [expr {$xc + $dx}]
        set yl [expr {[dict get $sourcerow top] + $dy}]
        set ys [riser $x [concat $pairrows $offrows [list $sourcerow]] $net]
        via via2 $x $yl 0.14 0.14
        run m3 $x [tcl::mathfunc::max {*}$ys] $x $yl
        dict set at $net [list $x $yl]
    }

    # v3 leaves on the left, nb and pbf on the right
    riser $xv [concat $pairrows [list $loadrow]] v3 0.5
    set x [expr {[dict get [lindex $tailrows 0] x1] + 1.5}]
    dict set at nb [list $x [lindex [riser $x $tailrows nb] 0]]
    set x [expr {[dict get $sourcerow x1] + 1.0}]
    dict set at pbf [list $x [hook $sourcerow pbf $x]]
    dict set at sourcerow $sourcerow
    dict set at stage3_top [dict get $sourcerow top]
    dict set at stage3_pmos [lindex [dict get $loadrow bar] 0]
    dict set at stage3_right [expr {[dict get [lindex $tailrows 0] right] + 2.0}]
}

# CORE
# eo_output along the bottom with the resistor array, stages 1 and 2 above
# the common-gate row, stage 3 to the right with its v3 tracks near the gate
# strap, and the Miller capacitors above stage 3 beside stage 2. Power runs
# on metal3 at both sides and on metal4 across.
proc draw_core {} {
    global at
    foreach key {cm2 cm1} side {22.4 15.8} {
        set boxes [part $key cap_mim_m3_1 [list w $side l $side]]
        set plate($key) [dict get $boxes metal3]
        set contact($key) [dict get $boxes mimcapcontact]
    }
    load eo_core
    set ::taps {}
    draw_output 44.5 0
    lassign [dict get $at gate] xg s1 s2
    set xv [expr {$xg + 1.0}]
    draw_stage3 96.0 52.0 $xv
    draw_stage1 8.0 [expr {[dict get $at output_top] + 5.0}]
    draw_stage2 [expr {[lindex [dict get $at v1] 0] - 1.0}] [expr {[dict get $at stage1_top] + 2.1}]

    # POWER
    lassign {1.0 3.2} xvss xvdd
    set right [expr {[dict get $at stage3_right] + 2.0}]
    set buses [dict create left [list 0 $xvss 1 $xvdd] right [list 0 $right 1 [expr {$right + 2.2}]]]
    foreach {side r} $::taps {strap $r [dict get $buses $side [dict get $r p]] 0.26}
    lassign [dict get $at vss_bus] vb1 vb2
    set top [expr {[dict get $at stage2_top] + 1.0}]
    rect m3 -0.6 $vb1 $right+0.6 $vb2
    rect m3 $xvss-0.6 $vb1 $xvss+0.6 $top
    rect m3 $xvdd-0.6 [dict get $at stage1_bottom] $xvdd+0.6 $top
    rect m3 $right-0.6 $vb1 $right+0.6 [dict get $at stage3_top]
    rect m3 $right+1.6 [dict get $at stage3_pmos] $right+2.8 [dict get $at stage3_top]
    set y [expr {[dict get $at stage3_pmos] + 1.0}]
    foreach x [list $xvdd $right+2.2] {via via3 $x $y 0.44 0.8}
    rect m4 $xvdd-0.6 $y-1 $right+2.8 $y+1

    # V3 AND THE MILLER CAPACITORS
    # v3 rises beside stage 3 to both bottom plates on metal3; v2 reaches the
    # Cm2 top plate on metal4 from the left, v1 the Cm1 top plate from below.
    set ycap [expr {[dict get $at stage3_top] + 3.0}]
    rect m2 $xg $s1 $xv+0.3 $s2
    via via2 $xv ($s1+$s2)/2 0.2 0.19
    run m3 $xv ($s1+$s2)/2 $xv $ycap+3 0.5
    set x [expr {$xv + 4.5}]
    foreach key {cm2 cm1} {
        lassign $plate($key) px1 py1 px2 py2
        lassign $contact($key) cx1 cy1 cx2
        place $key [expr {$x - $px1}] [expr {$ycap - $py1}]
        set capm($key) [list [expr {$x - $px1 + $cx1}] [expr {$ycap - $py1 + $cy1}] [expr {$x - $px1 + $cx2}] $x]
        set x [expr {$x + $px2 - $px1 + 2.5}]
    }
    rect m3 $xv-0.5 $ycap+2 [lindex $capm(cm1) 3]+0.5 $ycap+4
    lassign [dict get $at v2] x y
    set y2 [expr {[dict get $at stage2_top] + 2.5}]
    run m3 $x $y $x $y2
    via via3 $x $y2 0.3 0.3
    rect m4 $x-0.3 $y2-0.5 [lindex $capm(cm2) 0]+2 $y2+0.5
    lassign [dict get $at v1] x y
    lassign $capm(cm1) cx1 cy1 cx2
    run m3 $x $y $x $ycap-1
    via via3 $x $ycap-1 0.3 0.3
    rect m4 $x-0.3 $ycap-1.5 ($cx1+$cx2)/2+1 $ycap-0.5
    rect m4 ($cx1+$cx2)/2-1 $ycap-1.5 ($cx1+$cx2)/2+1 $cy1+2

    # GUARD RING
    # A p+ ring 0.53 wide round the core, tied to vss on the left.
    set y2 [expr {max($ycap + [lindex $plate(cm2) 3] - [lindex $plate(cm2) 1], $y2) + 2.0}]
    lassign [list -0.6 -1.0 [expr {$right + 4.1}]] x1 y1 x2
    ring $x1 $y1 $x2 $y2
    stack -0.335 ($vb1+$vb2)/2 0.26

    # PINS
    lassign [dict get $at pb1] x y
    run m3 $x $y $x [set y2 [expr {[hook [dict get $at stage2_tail] pb $x] + 3.0}]]
    pin pb m3 $x $y2 0.3
    pin vss m3 $xvss 3.4 0.5
    pin vdd m3 $xvdd [dict get $at stage1_bottom]+1 0.5
    foreach {net dy} {vgs -14 vref 3 nb 0 pbf 0} {
        lassign [dict get $at $net] x y
        run m3 $x $y $x $y+$dy
        pin $net m3 $x $y+$dy 0.3
    }
    lassign [dict get $at pd3] x3 y3
    run m3 $x3 [lindex [dict get $at pd] 1] $x3 $y3
    via via3 $x3 [lindex [dict get $at pd] 1] 0.29 0.29
    foreach {net half xe} [list vg 0.5 6 nsink 0.35 6 nrep 0.35 6 pd 0.35 $right+3 out 1.0 9] {
        lassign [dict get $at $net] x y
        if {$net ne "out"} {via via3 $x $y $half-0.06 $half-0.06}
        run m4 $x $y $xe $y $half
        pin $net m4 $xe $y $half
    }
    set index 0
    foreach name {vdd vss vg vgs vref out pb pbf nb nsink nrep pd} {
        findlabel $name
        port index [incr index]
    }
}

# BUILD
# Run by make layout in build/layout. The last line tells make that every cell was saved.
if {[catch {
    snap internal
    draw_core
    load eo_core
    save eo_core
    gds write eo_core.gds
} message]} {
    puts "layout: failed: $message"; puts $::errorInfo
    quit -noprompt
}
puts "layout: done"
quit -noprompt
