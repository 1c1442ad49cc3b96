# PROCEDURES
# Microns on the 5 nm grid, 200 internal units a micron. Coordinates given
# to rect, via, run, tap and grow are expressions in the caller's variables.

proc u {value} {expr {round($value * 200.0)}}
proc coords {args} {uplevel 2 [list lmap _ $args {expr $_}]}
proc mid {box} {expr {([lindex $box 1] + [lindex $box 3]) / 2.0}}

proc rect {layer args} {
    box values {*}[lmap value [coords {*}$args] {u $value}]
    paint $layer
}

# Via of kind mcon or via1 to via3 centred at x y, with the kit's enclosures
proc via {kind args} {
    lassign [coords {*}$args] x y hx hy
    box values [u [expr {$x - $hx}]] [u [expr {$y - $hy}]] [u [expr {$x + $hx}]] [u [expr {$y + $hy}]]
    sky130::${kind}_draw
}

# Via1 and via2 from metal1 to metal3
proc stack {x y {half 0.2}} {foreach kind {via1 via2} {via $kind $x $y $half $half}}

# Track from x1 y1 to x2 y2, half wide about its centre line
proc run {layer args} {
    lassign [concat [coords {*}$args] 0.2] x1 y1 x2 y2 h
    rect $layer {min($x1, $x2) - $h} {min($y1, $y2) - $h} {max($x1, $x2) + $h} {max($y1, $y2) + $h}
}

proc place {cell x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
}

proc pin {name layer x y half} {
    rect $layer $x-$half $y-$half $x+$half $y+$half
    label $name FreeSans [u 0.5] 0 0 0 c $layer
    port make
}

# Draws a kit device into its own cell and returns the bounding box of each
# layer, relative to the cell origin
proc part {key type params} {
    load $key
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
    save $key
    set file [open $key.mag]
    while {[gets $file line] >= 0} {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^rect (\S+ \S+ \S+ \S+)} $line -> box]} {dict lappend rects $layer $box}
    }
    close $file
    dict map {layer list} $rects {
        lmap i {0 1 2 3} f {min min max max} {expr {[tcl::mathfunc::$f {*}[lmap r $list {lindex $r $i}]] * 0.005}}
    }
}

# A transistor cell for rows, gate contact on top. Its strips carry local
# interconnect only, and metal1 is drawn where a strip meets its track,
# which keeps the drain-to-gate and drain-to-drain coupling low.
proc device {key type params} {
    set boxes [part $key $type [dict merge {guard 0 topc 1 botc 0 viasrc 0 viadrn 0} $params]]
    set p [string match pfet* $type]
    lassign [dict get $boxes [expr {$p ? "pdiff" : "ndiff"}]] dx1 dy1 dx2 dy2
    lassign [dict get $boxes polycont] - py1 - py2
    set nf [dict get [dict merge {nf 1} $params] nf]
    set ::shape($key) [dict create cell $key nf $nf dx1 $dx1 dy1 $dy1 w [expr {$dy2 - $dy1}] p $p \
        pitch [expr {($dx2 - $dx1 - 0.29) / $nf}] py1 [expr {$py1 - 0.03}] py2 [expr {$py2 + 0.03}]]
}

# Tap strip with contacts and metal1, n+ in an n-well (p 1) or p+
proc tap {p args} {
    lassign [coords {*}$args] x1 y1 x2 y2
    set kind [expr {$p ? "nsubdiff" : "psubdiff"}]
    foreach layer [list $kind li m1] {rect $layer $x1 $y1 $x2 $y2}
    set dx [expr {$x2 - $x1 > $y2 - $y1 ? 0.3 : ($x2 - $x1) / 2 - 0.085}]
    set dy [expr {$x2 - $x1 > $y2 - $y1 ? ($y2 - $y1) / 2 - 0.085 : 0.3}]
    foreach layer [list ${kind}cont mcon] {rect $layer $x1+$dx $y1+$dy $x2-$dx $y2-$dy}
}

# p+ guard ring 0.53 wide inside the box x1 y1 x2 y2
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} {$x1 $y1 $x2 $y1+0.53  $x1 $y2-0.53 $x2 $y2
                       $x1 $y1+0.53 $x1+0.53 $y2-0.53  $x2-0.53 $y1+0.53 $x2 $y2-0.53} {
        tap 0 $a $b $c $d
    }
}

# Letters of a pattern such as "D A8 B14 A8 D", one a finger
proc fingers {pattern} {
    concat {*}[lmap token $pattern {regexp {^([A-Za-z])(\d*)$} $token -> letter n; lrepeat [expr {$n eq "" ? 1 : $n}] $letter}]
}

proc span {key pattern} {expr {[llength [fingers $pattern]] * [dict get $::shape($key) pitch] + 0.29}}

# Widens the x range of net in the dict named by name to cover every x
proc grow {name net args} {
    upvar $name boxes
    lassign [dict get $boxes $net] a b c d
    set xs [coords {*}$args]
    dict set boxes $net [list [tcl::mathfunc::min $a {*}$xs] $b [tcl::mathfunc::max $c {*}$xs] $d]
}

# ROW
# nets maps each letter to its gate, drain and source, and the strip nets
# follow from the pattern. Strips on the tap net run down to the tap strip
# under the row, the others reach metal2 tracks across the diffusion, and
# every gate net gets a metal2 line over the gate contacts. A net with both
# a line and a track or the tap (a diode, a dummy) is joined at the row end
# on side. The tap strip is later joined to the power bus on bus. Nets in
# under get their tracks below the diffusion instead, for rows too narrow to
# hold more than one track; depth reserves room for that many.
proc row {key x0 y0 pattern nets args} {
    dict with ::shape($key) {}
    set opt [dict merge {tap "" widths {} order {} lines {} side left start "" bus left under {} depth ""} $args]
    dict with opt {}
    set letters [fingers $pattern]
    set strips [list [expr {$start eq "" ? [lindex [dict get $nets [lindex $letters 0]] 2] : $start}]]
    foreach letter $letters {
        lassign [dict get $nets $letter] g d s
        set last [lindex $strips end]
        if {$last ni [list $d $s]} {error "row $key: $letter does not follow a strip on $last"}
        lappend strips [expr {$last eq $s ? $d : $s}]
        if {$g ni $lines} {lappend lines $g}
    }
    set n [llength $letters]
    set x1 [expr {$x0 + $n * $pitch + 0.29}]
    set y1 [expr {$y0 + $w}]
    for {set i 0} {$i < $n} {incr i} {place $cell [expr {$x0 - $dx1 + $i * $pitch}] [expr {$y0 - $dy1}]}

    # TRACKS
    foreach net $strips {if {$net ne $tap && $net ni $order && $net ni $under} {lappend order $net}}
    set widths [dict merge [concat {*}[lmap net $order {list $net 0.4}]] $widths]
    set gap [expr {($w - [tcl::mathop::+ {*}[dict values $widths]]) / ([llength $order] + 1)}]
    if {$gap < 0.3 && ([llength $order] > 1 || $w < 0.4)} {error "row $key: no room for tracks $order"}
    set y [expr {$y0 + ($gap < 0 ? 2 * $gap : $gap)}]
    set tracks {}
    foreach net $order {
        dict set tracks $net [list 1e9 $y -1e9 [expr {$y + [dict get $widths $net]}]]
        set y [expr {$y + [dict get $widths $net] + $gap}]
    }
    set slots [expr {$depth eq "" ? [llength $under] : $depth}]
    set b1 [expr {$y0 - 0.88 - 0.7 * $slots}]
    set b2 [expr {$y0 - 0.35 - 0.7 * $slots}]
    foreach net $under {
        set d [expr {$y0 - 0.2 - 0.7 * [lsearch $under $net]}]
        dict set tracks $net [list 1e9 [expr {$d - 0.4}] -1e9 $d]
    }
    for {set k 0} {$k <= $n} {incr k} {
        set net [lindex $strips $k]
        set x [expr {$x0 + 0.145 + $k * $pitch}]
        if {$net eq $tap} {
            set top [expr {min($y0 + 0.45, $y1 - 0.05)}]
            rect m1 $x-0.115 $b2 $x+0.115 $top+0.06
            rect mcon $x-0.085 $y0+0.05 $x+0.085 $top
            continue
        }
        if {$net in $under} {
            set top [expr {min($y0 + 0.45, $y1 - 0.05)}]
            set yc [mid [dict get $tracks $net]]
            rect m1 $x-0.13 $yc-0.19 $x+0.13 $top+0.06
            rect mcon $x-0.085 $y0+0.05 $x+0.085 $top
            rect via1 $x-0.13 $yc-0.13 $x+0.13 $yc+0.13
            grow tracks $net $x-0.2 $x+0.2
            continue
        }
        lassign [dict get $tracks $net] - b - d
        set h [expr {max(0.13, ($d - $b) / 2.0 - 0.07)}]
        set yc [expr {($b + $d) / 2.0}]
        rect m1 $x-0.13 $yc-$h-0.06 $x+0.13 $yc+$h+0.06
        foreach {layer half} {mcon 0.085 via1 0.13} {rect $layer $x-$half $yc-$h $x+$half $yc+$h}
        grow tracks $net $x-0.2 $x+0.2
    }

    # GATE LINES
    set y [expr {$y0 - $dy1 + $py2 + 0.3}]
    set gates {}
    foreach net $lines {
        dict set gates $net [list 1e9 $y -1e9 [expr {$y + 0.4}]]
        set y [expr {$y + 0.7}]
    }
    set top [expr {$y - 0.3}]
    for {set i 0} {$i < $n} {incr i} {
        set net [lindex [dict get $nets [lindex $letters $i]] 0]
        set x [expr {$x0 + 0.145 + ($i + 0.5) * $pitch}]
        set yl [mid [dict get $gates $net]]
        rect m1 $x-0.13 $y0-$dy1+$py1 $x+0.13 $yl+0.19
        via via1 $x $yl 0.13 0.13
        grow gates $net $x-0.3 $x+0.3
    }

    # JOINS
    set step [expr {$side eq "left" ? -0.7 : 0.7}]
    set xj [expr {$side eq "left" ? $x0 - 0.6 : $x1 + 0.6}]
    foreach net $lines {
        if {$net ne $tap && ![dict exists $tracks $net]} continue
        set yl [mid [dict get $gates $net]]
        set yt [expr {$b1 + 0.2}]
        if {$net ne $tap} {
            set yt [mid [dict get $tracks $net]]
            via via1 $xj $yt 0.13 0.13
            grow tracks $net $xj
        }
        grow gates $net $xj
        rect m1 $xj-0.2 $yt-0.2 $xj+0.2 $yl+0.2
        via via1 $xj $yl 0.13 0.13
        set xj [expr {$xj + $step}]
    }
    set left [expr {min($x0 - 0.3, $xj - $step - 0.5)}]
    set right [expr {max($x1 + 0.3, $xj - $step + 0.5)}]

    # TAP STRIP
    tap $p $x0-0.3 $b1 $x1+0.3 $b2
    rect m1 $left $b1 $right $b2
    if {$p} {rect nwell $x0-0.5 $b1-0.2 $x1+0.5 $y1+0.5}
    dict for {net box} [dict merge $tracks $gates] {
        lassign $box a b c d
        if {$a > $c} {error "row $key: $net has no strip or gate"}
        rect m2 $a-0.2 $b $c+0.2 $d
    }
    set r [dict create x0 $x0 x1 $x1 y0 $y0 y1 $y1 top $top bar [list $b1 $b2] left $left right $right p $p tracks $tracks lines $gates]
    if {$bus ne ""} {lappend ::taps $bus $r}
    return $r
}

proc centred {key xc y pattern nets args} {row $key [expr {$xc - [span $key $pattern] / 2.0}] $y $pattern $nets {*}$args}
proc above {r {gap 1.2}} {expr {[dict get $r top] + $gap}}
proc across {x rows} {lmap r $rows {expr {$x > [dict get $r x0] && $x < [dict get $r x1] ? $r : [continue]}}}

# Via2 from the track (or else the line) of net in row r up to metal3 at x,
# with the metal2 drawn out to x; returns the y centre
proc hook {r net x {half 0.2}} {
    lassign [dict get $r [expr {[dict exists $r tracks $net] ? "tracks" : "lines"}] $net] a b c d
    set yc [expr {($b + $d) / 2.0}]
    rect m2 min($a-0.2,$x-0.3) $b max($c+0.2,$x+0.3) $d
    if {$d - $b < 0.4} {rect m2 $x-0.2 $yc-0.2 $x+0.2 $yc+0.2}
    via via2 $x $yc max(0.14,$half-0.06) max(0.14,($d-$b)/2-0.06)
    return $yc
}

# Metal1 from the tap strip of row r out to x, and up to metal3 there;
# returns the y centre
proc strap {r x {half 0.2}} {
    lassign [dict get $r bar] b1 b2
    rect m1 min($x-0.3,[dict get $r left]) $b1 max($x+0.3,[dict get $r right]) $b2
    stack $x ($b1+$b2)/2 $half
    return [expr {($b1 + $b2) / 2.0}]
}

# Metal3 at x through the tracks or lines of net in rows
proc riser {x rows net {half 0.2}} {
    set ys [lmap r $rows {
        expr {[dict exists $r tracks $net] || [dict exists $r lines $net] ? [hook $r $net $x $half] : [continue]}
    }]
    run m3 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys] $half
    return $ys
}
