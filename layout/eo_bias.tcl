source [file join [file dirname [file normalize [info script]]] procs.tcl]

# TUNED SIZES
# Devices as in circuit/eo_bias.spice that may still move. XVP1 and XVP2
# share one finger, so their widths over their finger counts must stay equal.
set tuned {
    XCTA   {model nfet_01v8_lvt w 18 l 18 nf 1}
    XCTB   {model nfet_01v8_lvt w 16 l 16 nf 1}
    XCPDC  {model nfet_01v8_lvt w 20 l 20 nf 1}
    XCDET  {model pfet_01v8_lvt w 4 l 4 nf 1}
    XDETP  {model pfet_01v8 w 0.42 l 8 nf 1}
    XPDCR  {model nfet_01v8_lvt w 0.7 l 4 nf 1}
    XPDCOP {model pfet_01v8 w 4 l 0.15 nf 1}
    XPDGN  {model nfet_01v8 w 0.42 l 8 nf 1}
    XPDVS  {model pfet_01v8 w 2 l 0.15 nf 1}
    XVP1   {model pfet_01v8_lvt w 2 l 1 nf 1}
    XVP2   {model pfet_01v8_lvt w 8 l 1 nf 4}
}

# Chains of res_high_po_0p35 units, left to right: first net, last net, units
set chains {en ta 8  rel tb 12  nrep nsink 12  vg1 vss 2}

# Fingers of 0.15 um are drawn 0.54 um apart, because at the kit's 0.44 um
# the gate contacts of neighbours break the poly and li spacing.
proc spread {params} {
    expr {[dict get $params l] < 0.2 ? [dict merge $params {gate_to_diffcont 0.195}] : $params}
}

# One cell a finger; returns the pattern of the device's fingers
proc tuned {key name letter} {
    dict with ::tuned $name {}
    set params [spread [list w [expr {$w / double($nf)}] l $l]]
    if {[info exists ::finger($key)] && $::finger($key) ne [list $model $params]} {error "tuned: $name does not share the finger of $key"}
    set ::finger($key) [list $model $params]
    device $key $model $params
    return $letter$nf
}

# First x at or after x that is at least 0.7 from every column in busy
proc free {x busy} {
    while {[llength [lmap b $busy {expr {abs($b - $x) < 0.7 - 1e-6 ? $b : [continue]}}]]} {
        set x [expr {$x + 0.05}]
    }
    return $x
}

# Metal1 from a resistor head up to level, metal2 across to xp, and metal3
# up from there to the track of net in row r
proc jog {x y level xp r net} {
    rect m1 $x-0.2 $y $x+0.2 $level+0.2
    via via1 $x $level 0.15 0.15
    run m2 $x $level $xp $level
    via via2 $xp $level 0.15 0.15
    run m3 $xp $level $xp [hook $r $net $xp]
}

# TIMER, FILTER AND SUPPLY-CHECK CHAINS
# One array of res_high_po_0p35 units between two dummies tied to vss, each
# chain in series from its top end. Every free end is brought to metal3 above
# the array; a vss end is joined to the dummy beside it instead, so that
# chain stands last. Sets xv, the vss bus on the right.
proc draw_chains {x0 y0} {
    global at
    set boxes [part b_hi res_high_po_0p35 {w 0.35 l 100 guard 0}]
    lassign [dict get $boxes metal1] - - hx hhi
    set hlo [expr {[lindex [dict get $boxes ppolyres] 3] + 0.025}]
    load eo_bias
    set pitch 0.83
    set yr [expr {$y0 + $hhi + 1.0}]
    set hm [expr {($hlo + $hhi) / 2.0}]
    set hh [expr {($hhi - $hlo) / 2.0}]
    set ytop [expr {$yr + $hhi + 0.45}]
    set x $x0
    set dummies [list $x]
    foreach {start end n} $::chains {
        for {set j 0} {$j < $n} {incr j} {
            set x [expr {$x + $pitch}]
            place b_hi $x $yr
            set side [expr {$j % 2 ? 1 : -1}]
            if {$j < $n - 1} {rect m1 $x-$hx $yr+$side*$hm-$hh $x+$pitch+$hx $yr+$side*$hm+$hh}
            set ends {}
            if {$j == 0} {lappend ends $start 1}
            if {$j == $n - 1} {lappend ends $end $side}
            foreach {net s} $ends {
                if {$net eq "vss"} {
                    rect m1 $x-$hx $yr+$s*$hm-$hh $x+$pitch+$hx $yr+$s*$hm+$hh
                    continue
                }
                rect m1 $x-0.2 $yr+$s*$hlo $x+0.2 $yr+$s*($hhi+0.65)
                stack $x $yr+$s*($hhi+0.45)
                if {$s < 0} {run m3 $x $yr-$hhi-0.45 $x $ytop}
                lappend ::drops [list $net $x $ytop]
            }
        }
    }
    lappend dummies [expr {$x + $pitch}]
    foreach x $dummies {
        place b_hi $x $yr
        rect m1 $x-$hx $yr-$hhi $x+$hx $yr+$hhi
        rect m1 $x-0.2 $yr-0.4 $x+0.2 $yr+0.4
        via via1 $x $yr 0.15 0.25
    }
    set xv [expr {$x + 2.1}]
    rect m2 $x0-0.2 $yr-0.35 $xv+0.3 $yr+0.35
    via via2 $xv $yr 0.2 0.25
    dict set at xv $xv
    dict set at chains_top [expr {$ytop + 0.4}]
}

# CAPACITORS
# The 25 pF filter in six rows of 10 um fingers with the nb decap at the end
# of the last, and the timer and ramp capacitors in a row above. These are
# too tall for their tap strip alone to hold the latch-up distance, so a tap
# column stands at each side of each.
proc draw_caps {x0 y0} {
    global at
    device b_cf nfet_01v8_lvt {w 10 l 10}
    set patterns [list [tuned b_cta XCTA C] [tuned b_ctb XCTB C] [tuned b_cpdc XCPDC C]]
    load eo_bias
    set nets {C {nsink vss vss} N {nbd vss vss}}
    set y $y0
    set rows {}
    foreach pattern {C6 C6 C6 C6 C6 {C4 N}} {
        lappend rows [row b_cf $x0 $y $pattern $nets tap vss]
        set y [above [lindex $rows end]]
    }
    set pitch [dict get $::shape(b_cf) pitch]
    set x [expr {$x0 + 2.0 * $pitch}]
    set ys [riser $x $rows nsink 0.3]
    lappend ::drops [list nsink $x [tcl::mathfunc::max {*}$ys]]
    set x [expr {$x0 + 4.5 * $pitch}]
    lappend ::drops [list nbd $x [hook [lindex $rows end] nbd $x]]

    # timers and ramp
    set x [expr {$x0 + 0.6}]
    set top 0
    foreach key {b_cta b_ctb b_cpdc} pattern $patterns net {ta tb pdc} {
        set r [row $key $x $y $pattern [list C [list $net vss vss]] tap vss]
        lassign [dict get $r bar] b1
        tap 0 $x-0.9 $b1 $x-0.3 [dict get $r y1]
        set xc [expr {([dict get $r x0] + [dict get $r x1]) / 2.0}]
        lappend ::drops [list $net $xc [hook $r $net $xc]]
        set x [expr {[dict get $r x1] + 1.2}]
        set top [expr {max($top, [dict get $r top])}]
    }
    tap 0 $x-0.9 $b1 $x-0.3 [dict get $r y1]
    if {$x > [dict get [lindex $rows 0] x1] + 1.0} {error "caps: the timer row is wider than the filter"}
    dict set at caps_top $top
    dict set at caps_right [expr {[dict get [lindex $rows 0] x1] + 0.3}]
}

# BIAS COPIES
# Bottom to top: the res_high_po_1p41 array (replica copy degeneration, the
# detector's, the supply check's, the fill source's shift and degeneration),
# the copies row with the nb link under its end, the pb and pbf diodes beside
# the nb diode and the wake-up switches, the pn rows, and the decaps beside
# the supply-check mirror.
proc draw_bias {x0 y0} {
    global at
    device b_copy nfet_01v8_lvt {w 4 l 0.6}
    device b_pb pfet_01v8_lvt {w 4 l 1}
    device b_pn pfet_01v8_lvt {w 4 l 4}
    device b_nb nfet_01v8_lvt {w 4 l 2}
    device b_sw nfet_01v8_lvt [spread {w 5 l 0.15}]
    device b_cp pfet_01v8_lvt {w 10 l 10}
    set cdet [tuned b_cdet XCDET C]
    set diode [tuned b_vp XVP1 A]
    set mirror [tuned b_vp XVP2 B]
    set vs [tuned b_vs XPDVS S]
    set boxes [part b_lo res_high_po_1p41 {w 1.41 l 42.21 guard 0}]
    lassign [dict get $boxes metal1] - - hx hhi
    set hlo [expr {[lindex [dict get $boxes ppolyres] 3] + 0.025}]
    set boxes [part b_link res_high_po_1p41 {w 1.41 l 2 guard 0}]
    set lhi [lindex [dict get $boxes metal1] 3]
    set llo [expr {[lindex [dict get $boxes ppolyres] 3] + 0.025}]
    load eo_bias

    # RESISTOR ARRAY
    # Top and bottom heads by unit; vss tops rise to the copies' tap strip.
    set roles {d 1A 1B 2A 2B 3A 3B DA DB VA VB HA HB SA SB d}
    set heads {1A {s1 m1} 1B {vss m1} 2A {s2 m2} 2B {vss m2} 3A {s3 m3} 3B {vss m3} DA {ds dm} DB {vss dm}
               VA {vds vdm} VB {vss vdm} HA {nfd nfill} HB {nfd nfill} SA {nfs vss} SB {nfs vss} d {vss vss}}
    set pitch 1.89
    set yr [expr {$y0 + $hhi + 0.5}]
    set hm [expr {($hlo + $hhi) / 2.0}]
    set hh [expr {($hhi - $hlo) / 2.0}]
    for {set i 0} {$i < [llength $roles]} {incr i} {
        set role [lindex $roles $i]
        set x [expr {$x0 + 0.8 + $i * $pitch}]
        place b_lo $x $yr
        dict set xu $role $x
        if {$role eq "d"} {rect m1 $x-$hx $yr-$hhi $x+$hx $yr+$hhi}
    }
    foreach {a b s} {1A 1B -1 2A 2B -1 3A 3B -1 DA DB -1 VA VB -1 HA HB -1 HA HB 1 SA SB 1 SA d -1} {
        rect m1 [dict get $xu $a]-$hx $yr+$s*$hm-$hh [dict get $xu $b]+$hx $yr+$s*$hm+$hh
    }

    # COPIES ROW
    # Each copy stands on a diffusion of its own with a dummy at each end.
    # Sources reach it from the heads through metal2 levels under the row.
    set jogs {1A 2A 3A DA VA HA SA}
    set level [expr {$yr + $hhi + 0.7}]
    set y [expr {$level + ([llength $jogs] + 1) * 0.7 + 0.6}]
    set pieces {}
    set x [expr {$x0 + 1.1}]
    foreach net {pb pbf pn detd vok} s {s1 s2 s3 ds vds} g {ncopy ncopy ncopy nrep nrep} {
        lappend pieces [row b_copy $x $y "E A2 E" [list A [list $g $net $s] E [list $s $s $s]] \
            tap vss order [list $s $net] lines [list $g $s] bus ""]
        set x [expr {$x + 5.65}]
    }
    set fill [row b_copy $x $y "E F8 E" {F {nfill nfd nfs} E {nfs nfs nfs}} tap vss order {nfs nfd} lines {nfill nfs} bus ""]
    lappend pieces $fill
    set copies [dict create bar [dict get $fill bar] left [expr {$x0 + 0.0}] right [dict get $fill right] p 0]
    lassign [dict get $fill bar] c1 c2
    tap 0 $x0 $c1 [dict get $fill x1]+0.3 $c2
    rect m1 $x0 $c1 [dict get $fill right] $c2
    foreach {i net} {0 ncopy 1 ncopy 3 nrep} {
        lassign [dict get [lindex $pieces $i] lines $net] a b c d
        rect m2 $c $b [lindex [dict get [lindex $pieces $i+1] lines $net] 0] $d
    }
    foreach role {1B 2B 3B DB VB d} {
        set x [dict get $xu $role]
        rect m1 $x-0.3 $yr+$hhi-0.1 $x+0.3 $c2
    }
    set x [expr {$x0 + 0.8}]
    rect m1 $x-0.3 $yr+$hhi-0.1 $x+0.3 $c2
    set k 1
    foreach role $jogs r [concat [lrange $pieces 0 4] [list $fill $fill]] net {s1 s2 s3 ds vds nfd nfs} dx {0.5 0.5 0.5 0.5 0.5 1.3 0.5} {
        set xp [expr {[dict get $r x0] + $dx}]
        jog [dict get $xu $role] $yr+$hhi-0.1 $level+0.7*$k $xp $r $net
        incr k
    }

    # nfill from the bottom heads of HA and HB, on the lowest level
    set x [dict get $xu HB]
    stack $x $yr-$hm
    run m3 $x $yr-$hm $x $level
    via via2 $x $level 0.15 0.15
    set xn [expr {[dict get $fill x0] + 2.0}]
    run m2 $x $level $xn $level
    via via2 $xn $level 0.15 0.15

    # nb link beyond the array, under the fill copy
    set xl [expr {[dict get $fill x0] + 3.2}]
    set yl [expr {$yr + $hhi - $lhi}]
    place b_link $xl $yl

    # PB, PBF AND NB DIODES, WAKE-UP SWITCHES
    # byp has no hook, so its track is drawn here.
    set ya [above $fill]
    set diodes [row b_pb [expr {$x0 + 2.6}] $ya "E A2 B2 E" {A {pb pb vdd} B {pbf pbf vdd} E {vdd vdd vdd}} \
        tap vdd order {pb pbf} lines {pb pbf vdd} bus ""]
    set switch [row b_sw [expr {$x0 + 19.5}] $ya "D F2 A4 B2 D" \
        {D {byp byp byp} F {fill nfill byp} A {a nrep byp} B {bon nsink byp}} tap vss lines {fill a bon byp} bus ""]
    lassign [dict get $switch tracks byp] a b c d
    rect m2 $a-0.2 $b $c+0.2 $d
    set nbrow [row b_nb [expr {$x0 + 27.8}] $ya "E N2 E" {N {nb nbd vss} E {vss vss vss}} tap vss lines {nb vss} bus ""]
    set b2 [dict get $nbrow bar]
    rect m1 [dict get $switch left] [lindex $b2 0] [dict get $nbrow right] [lindex $b2 1]
    tap 0 [dict get $switch x1] [lindex $b2 0] [dict get $nbrow x0] [lindex $b2 1]

    # PN ROWS
    set y [expr {max([dict get $diodes top], [dict get $switch top], [dict get $nbrow top]) + 1.2}]
    set pn1 [row b_pn [expr {$x0 + 1.9}] $y "E M2 N2 F2 E" {M {pn pn vdd} N {pn nbd vdd} F {pn fs vdd} E {vdd vdd vdd}} \
        tap vdd order {pn nbd fs} lines {pn vdd} bus ""]
    set pn2 [row b_pn [expr {$x0 + 1.9}] [above $pn1] "E F6 E" {F {pn fs vdd} E {vdd vdd vdd}} \
        tap vdd order {fs} lines {pn vdd} bus ""]

    # DECAPS AND SUPPLY CHECK
    # XVP1 and XVP2 share a diffusion on their source vsw, and each dummy
    # takes the net of the strip it ends on. XPDVS stands beside them, its
    # vsw track drawn on to theirs, which has no hook. The mirror row stands
    # one track higher than the others, so that the tap strips line up.
    set y [above $pn2]
    set decaps [row b_cp [expr {$x0 + 0.5}] $y "P Q" {P {pb vdd vdd} Q {pbf vdd vdd}} tap vdd lines {pb pbf} bus ""]
    set detcap [row b_cdet [expr {$x0 + 23.0}] $y $cdet {C {det vdd vdd}} tap vdd lines {det} bus ""]
    set left [expr {[dict get $::tuned XVP1 nf] % 2 ? "vg1" : "vsw"}]
    set right [expr {[dict get $::tuned XVP2 nf] % 2 ? "vok" : "vsw"}]
    set nets [list A {vg1 vg1 vsw} B {vg1 vok vsw} D [lrepeat 3 $left] E [lrepeat 3 $right]]
    set check [row b_vp [expr {$x0 + 30.3}] [expr {$y + 0.7}] "D $diode $mirror E" $nets \
        tap vdd under {vg1} lines {vg1 vsw} bus ""]
    set supply [row b_vs [expr {[dict get $check x1] + 1.3}] $y $vs {S {pd vsw vdd}} tap vdd order {vsw} bus ""]
    lassign [dict get $check tracks vsw] a b c d
    rect m2 $a-0.2 $b [lindex [dict get $supply tracks vsw] 0] $d
    rect nwell $x0+0.0 [lindex [dict get $decaps bar] 0]-0.2 [dict get $supply x1]+0.5 [dict get $decaps y1]+0.5
    rect nwell $x0+0.0 [lindex [dict get $pn1 bar] 0]-0.2 [dict get $pn1 x1]+0.5 [dict get $pn2 y1]+0.5

    # PMOS taps joined on the left
    set xt [expr {$x0 - 0.2}]
    rect m1 $xt-0.2 [lindex [dict get $diodes bar] 0] [dict get $diodes left] [lindex [dict get $diodes bar] 1]
    rect m1 $xt-0.2 [lindex [dict get $diodes bar] 0] $xt+0.2 [lindex [dict get $pn2 bar] 1]
    foreach r [list $pn1 $pn2] {rect m1 $xt-0.2 [lindex [dict get $r bar] 0] [dict get $r left] [lindex [dict get $r bar] 1]}

    # RISERS
    set top [expr {max([dict get $decaps top], [dict get $detcap top], [dict get $check top], [dict get $supply top])}]
    set risers [list \
        pb 3.5 [list [lindex $pieces 0] $diodes $decaps] \
        pbf 8.5 [list [lindex $pieces 1] $diodes $decaps] \
        ncopy 2.6 [list [lindex $pieces 0]] \
        pn 14.2 [list [lindex $pieces 2] $pn1 $pn2] \
        detd 19.8 [list [lindex $pieces 3]] \
        nrep 21.0 [list [lindex $pieces 3] $switch] \
        nsink 22.2 [list $switch] \
        fill 22.9 [list $switch] \
        a 23.6 [list $switch] \
        bon 24.3 [list $switch] \
        det 25.0 [list $detcap] \
        vok 26.3 [list [lindex $pieces 4] $check] \
        fs 30.5 [list $pn1 $pn2] \
        nfill [expr {$xn - $x0}] [list $fill $switch] \
        vg1 34.5 [list $check] \
        pd [expr {[dict get $supply x0] - $x0 - 0.2}] [list $supply]]
    foreach {net dx rows} $risers {
        set x [expr {$x0 + $dx}]
        set ys [riser $x $rows $net]
        if {$net eq "nfill"} {run m3 $x $level $x [tcl::mathfunc::min {*}$ys]}
        run m3 $x [tcl::mathfunc::max {*}$ys] $x $top
        lappend ::drops [list $net $x $top]
    }

    # nb link: nbd from its top, nb from its bottom
    set x $xl
    stack $x $yl+($lhi+$llo)/2
    set ys [riser $x [list $nbrow $pn1] nbd]
    run m3 $x $yl+($lhi+$llo)/2 $x $top
    lappend ::drops [list nbd $x $top]
    set x [expr {$xl + 0.9}]
    rect m1 $xl $yl-$lhi $x+0.3 $yl-$llo
    stack $x $yl-($lhi+$llo)/2
    run m3 $x $yl-($lhi+$llo)/2 $x [hook $nbrow nb $x]
    run m3 $x $yl-($lhi+$llo)/2 $x $top
    lappend ::drops [list nb $x $top]

    # POWER
    set xs [expr {[dict get $supply right] + 0.8}]
    dict set at bias_vss [list $xs $c1]
    set xd [expr {$xs + 2.2}]
    foreach r [list $copies $nbrow] {strap $r $xs 0.26}
    foreach r [list $pn1 $decaps $detcap $check $supply] {strap $r $xd 0.26}
    rect m3 $xs-0.6 $c1 $xs+0.6 $top
    rect m3 $xd-0.6 [lindex [dict get $pn1 bar] 0] $xd+0.6 $top
    lappend ::drops [list vss $xs $top] [list vdd $xd $top]
    dict set at bias_top $top
    dict set at bias_right [expr {$xd + 0.6}]
    dict set at bias_vdd [list $xd [lindex [dict get $pn1 bar] 0]]
}

# LOGIC
# Every gate of the power-down sequencer stands in one line of small
# diffusions, NMOS and PMOS in turn, over a metal2 channel with a track a net.
# Strips that cannot hold a track reach theirs under the diffusion. The long
# devices stand at the right end, over the bias risers, where free columns
# for pins are few.
proc draw_logic {x y} {
    global at
    device b_n nfet_01v8 [spread {w 0.42 l 0.15}]
    device b_nw nfet_01v8 [spread {w 1 l 0.15}]
    device b_nl nfet_01v8 {w 0.42 l 1}
    device b_ng nfet_01v8_lvt {w 0.42 l 0.15}
    device b_p pfet_01v8 [spread {w 0.84 l 0.15}]
    device b_pe pfet_01v8 [spread {w 1.26 l 0.15}]
    device b_pu pfet_01v8 [spread {w 0.42 l 0.15}]
    device b_pc pfet_01v8 [spread {w 4 l 0.15}]
    set detp [tuned b_detp XDETP P]
    set pdcr [tuned b_cr XPDCR R]
    set cop [tuned b_cop XPDCOP C]
    set pdgn [tuned b_gn XPDGN G]
    load eo_bias
    set p {tap vdd}
    set pieces [list \
        b_n "A" {A {vok vbad vss}} {under {vbad}} {vbad vok} \
        b_p "A" {A {vok vbad vdd}} "$p under {vbad}" {vbad vok} \
        b_n "C A B V" {C {off nb vss} A {pd en vss} B {det en vss} V {vbad en vss}} {start nb under {en nb}} {en nb pd det vbad off} \
        b_pe "A B V" {A {pd enm vdd} B {det enm2 enm} V {vbad en enm2}} "$p under {enm enm2}" {en pd det vbad} \
        b_n "A B" {A {en off vss} B {pd pdb vss}} {start off under {off pdb}} {off pdb en pd} \
        b_p "A B" {A {en off vdd} B {pd pdb vdd}} "$p start off under {off pdb}" {off pdb en pd} \
        b_n "A B" {A {ta an vss} B {an a vss}} {start an under {an a}} {an a ta} \
        b_p "A B" {A {ta an vdd} B {an a vdd}} "$p start an under {an a}" {an a ta} \
        b_n "A B" {A {tb bn vss} B {bn b vss}} {start bn under {bn b}} {bn b tb} \
        b_p "A B" {A {tb bn vdd} B {bn b vdd}} "$p start bn under {bn b}" {bn b tb} \
        b_n "A B" {A {off fill vss} B {a fill vss}} {under {fill}} {fill off a} \
        b_p "A B" {A {off flm vdd} B {a fill flm}} "$p start vdd under {flm fill}" {fill off a} \
        b_n "A B" {A {off bon vss} B {b bon vss}} {under {bon}} {bon off b} \
        b_p "A B" {A {off bom vdd} B {b bon bom}} "$p start vdd under {bom bon}" {bon off b} \
        b_n "A B" {A {fill fillb vss} B {pdc rel vss}} {start fillb under {fillb rel}} {fillb rel fill pdc} \
        b_p "A B" {A {fill fillb vdd} B {pdc rel vdd}} "$p start fillb under {fillb rel}" {fillb rel fill pdc} \
        b_n "C" {C {en pdc com}} {start pdc under {pdc com}} {pdc com en} \
        b_cop $cop {C {en pdc vdd}} "$p order {pdc}" {pdc en} \
        b_nw "A B" {A {off ta vss} B {off tb vss}} {start ta under {ta tb}} {ta tb off} \
        b_pu "A B" {A {en pb vdd} B {en pbf vdd}} "$p start pb under {pb pbf}" {pb pbf en} \
        b_nl "D" {D {off nsink vss}} {start nsink under {nsink}} {nsink off} \
        b_pu "C" {C {en pn vdd}} "$p start vdd under {pn}" {pn en} \
        b_ng "G" {G {en nrep ncopy}} {start nrep under {nrep ncopy}} {nrep ncopy en} \
        b_pc "S" {S {fillb nfill fs}} "$p start fs" {nfill fs fillb} \
        b_n "S" {S {pdb det detd}} {start det under {det detd}} {det detd pdb} \
        b_detp $detp {P {vss det vdd}} "$p start vdd under {det}" {det vss} \
        b_gn $pdgn {G {off ncopy vss}} {start ncopy under {ncopy}} {ncopy off} \
        b_cr $pdcr {R {nb com vss}} {start com under {com}} {com nb} \
    ]
    set busy [lmap d $::drops {lindex $d 1}]
    set ends {}
    set top 0
    foreach {key pattern nets options pins} $pieces {
        set options [dict merge {tap vss under {}} $options]
        set tap [dict get $options tap]
        set strips {}
        set gates {}
        foreach letter [fingers $pattern] {
            lassign [dict get $nets $letter] g d s
            lappend strips $d $s
            if {$g ni $gates} {lappend gates $g}
        }
        set joins [llength [lmap g $gates {expr {$g eq $tap || $g in $strips ? $g : [continue]}}]]
        set lead [expr {$joins ? 1.1 + 0.7 * ($joins - 1) : 0.3}]
        while {[free [expr {$x + $lead + 0.15}] $busy] > $x + $lead + [span $key $pattern] - 0.15} {
            set x [expr {$x + 0.1}]
        }
        set x0 [expr {$x + $lead}]
        set slots [llength [dict get $options under]]
        set r [row $key $x0 [expr {$y + 0.88 + 0.7 * $slots}] $pattern $nets {*}$options bus ""]
        set top [expr {max($top, [dict get $r top])}]
        set xp [expr {$x0 + 0.15}]
        set right [expr {[dict get $r right] + ($tap eq "vdd" ? 0.2 : 0)}]
        foreach net [concat [list $tap] $pins] {
            set xp [free $xp $busy]
            if {$net eq $tap} {
                set yp [strap $r $xp 0.15]
            } else {
                set yp [hook $r $net $xp]
            }
            lappend ends [list $net $xp $yp]
            lappend busy $xp
            set right [expr {max($right, $xp + 0.3)}]
            set xp [expr {$xp + 0.7}]
        }
        set x [expr {$right + 0.8}]
    }
    dict set at logic_right $x
    dict set at logic_top $top
    return $ends
}

# Metal2 channel from y up with a track a net in order; every end {net x y}
# is a metal3 column at x from its y to the track
proc channel {y order ends} {
    foreach a $ends {
        foreach b $ends {
            lassign $a na xa ya
            lassign $b nb xb yb
            if {$na ne $nb && abs($xa - $xb) < 0.7 - 1e-6} {error "channel: $na and $nb both at $xa"}
        }
    }
    set spans {}
    foreach end $ends {
        lassign $end net x ye
        set k [lsearch -exact $order $net]
        if {$k < 0} {error "channel: no track for $net"}
        set yt [expr {$y + 0.2 + 0.7 * $k}]
        run m3 $x $ye $x $yt
        via via2 $x $yt 0.15 0.15
        dict lappend spans $net $x
    }
    dict for {net xs} $spans {
        if {[llength $xs] < 2} {error "channel: $net has one end"}
        set yt [expr {$y + 0.2 + 0.7 * [lsearch -exact $order $net]}]
        rect m2 [tcl::mathfunc::min {*}$xs]-0.3 $yt-0.2 [tcl::mathfunc::max {*}$xs]+0.3 $yt+0.2
    }
}

# BLOCK
# Chains on the left, capacitors in the middle, the bias copies on the right,
# and the logic line along the top over its channel.
proc draw_bias_block {} {
    global at
    load eo_bias
    set ::drops {}
    set ::taps {}
    draw_chains 1.5 1.0
    set xv [dict get $at xv]
    draw_caps [expr {$xv + 2.3}] 1.9
    draw_bias [expr {[dict get $at caps_right] + 1.5}] 0.5
    foreach {side r} $::taps {strap $r $xv 0.26}

    # VSS BETWEEN CHAINS AND CAPACITORS
    set top [expr {max([dict get $at chains_top], [dict get $at caps_top], [dict get $at bias_top])}]
    rect m3 $xv-0.5 -1.0 $xv+0.5 $top
    lappend ::drops [list vss $xv $top]

    # LOGIC AND CHANNEL
    set ybase [expr {$top + 1.5}]
    set order {}
    foreach d $::drops {if {[lindex $d 0] ni $order} {lappend order [lindex $d 0]}}
    set logic {vbad off pdb an bn b fillb com}
    set ylogic [expr {$ybase + 0.7 * ([llength $order] + [llength $logic]) + 0.6}]
    set ends [draw_logic 1.0 $ylogic]
    foreach end $ends {if {[lindex $end 0] ni $order} {lappend order [lindex $end 0]}}
    if {$ylogic < $ybase + 0.7 * [llength $order] + 0.4} {error "channel: [llength $order] tracks do not fit"}
    channel $ybase $order [concat $::drops $ends]

    # PORTS
    # Each is labelled on the first column that rises to its track.
    foreach net {nrep nsink pb pbf nb pd pdc} {
        pin $net m3 [lindex [lsearch -inline -index 0 $::drops $net] 1] $ybase-0.7 0.2
    }

    # GUARD RING
    # A p+ ring 0.53 wide round the block, tied to both vss buses.
    lassign [list -0.6 -1.0 [expr {max([dict get $at bias_right], [dict get $at logic_right]) + 1.0}] [expr {[dict get $at logic_top] + 1.0}]] x1 y1 x2 y2
    ring $x1 $y1 $x2 $y2
    lassign [dict get $at bias_vss] xs ys
    foreach x [list $xv $xs] {stack $x $y1+0.265 0.26}
    rect m3 $xs-0.6 $y1 $xs+0.6 $ys

    # SUPPLY PINS
    pin vss m3 $xv $top-1.0 0.5
    lassign [dict get $at bias_vdd] xd yd
    pin vdd m3 $xd $yd+1.0 0.5
    set index 0
    foreach name {vdd vss nrep pb pbf nb nsink pd pdc} {
        findlabel $name
        port index [incr index]
    }
}

# BUILD
# Run in a copy of build/layout after eo_core; every cell here is
# named b_ so that none replaces one of eo_core's.
if {[catch {
    snap internal
    draw_bias_block
    load eo_bias
    save eo_bias
    gds write eo_bias.gds
} message]} {
    puts "layout: failed: $message"; puts $::errorInfo
    quit -noprompt
}
puts "layout: done"
quit -noprompt
