# SHARED HELPERS
# Coordinates are in microns, snapped to the 5 nm grid of 200 internal units
# a micron.

proc layout_grid {value} {
    return [expr {round($value * 200.0)}]
}

proc layout_box {x1 y1 x2 y2} {
    box values [layout_grid [expr {min($x1, $x2)}]] [layout_grid [expr {min($y1, $y2)}]] \
        [layout_grid [expr {max($x1, $x2)}]] [layout_grid [expr {max($y1, $y2)}]]
}

proc layout_rect {layer x1 y1 x2 y2} {
    layout_box $x1 $y1 $x2 $y2
    paint $layer
}

proc layout_clear {cell} {
    load $cell
    select top cell
    select area
    delete
    select clear
    box values 0 0 0 0
}

# STAGE 1 AND STAGE 2 BLOCKS
# Coordinates are in microns and rounded to the 5 nm grid. Every device is a
# kit generator cell with its gate contacts on top only, so the fingers are
# joined here: metal1 bars over the gate contacts and metal2 tracks across the
# diffusion strips, with a via1 only where a strip belongs to the track.

# HELPERS

# kind is mcon, via1, via2 or via3; the kit procs add the metal enclosures
proc stage12_via {kind x1 y1 x2 y2} {
    layout_box $x1 $y1 $x2 $y2
    sky130::${kind}_draw
}

# Draws one device into its own cell and returns its shape in microns:
# diffusion box relative to the cell origin, gate contact centre, strip pitch.
proc stage12_device {cell type params} {
    layout_clear $cell
    set merged [dict merge [sky130::${type}_defaults] {guard 0 topc 1 botc 0} $params]
    sky130::${type}_draw $merged
    save $cell

    select top cell
    set whole [box values]
    select area [expr {[string match *pfet* $type] ? "pdiff" : "ndiff"}]
    set diffusion [lmap value [select bbox] {magic::i2u $value}]
    select clear
    box values {*}$whole
    select area polycont
    lassign [lmap value [select bbox] {magic::i2u $value}] px1 py1 px2 py2
    select clear

    set l [dict get $merged l]
    return [dict create box $diffusion gate [expr {($py1 + $py2) / 2.0}] \
        l $l w [dict get $merged w] nf [dict get $merged nf] pitch [expr {$l + 0.29}]]
}

# Places a device cell with the lower-left corner of its diffusion at x y and
# returns the shape in block coordinates: strip centres, finger centres,
# diffusion bottom and top, gate contact centre, half width of a gate contact.
proc stage12_place {cell shape x y} {
    lassign [dict get $shape box] dx1 dy1 dx2 dy2
    set ox [expr {$x - $dx1}]
    set oy [expr {$y - $dy1}]
    box values [layout_grid $ox] [layout_grid $oy] [layout_grid $ox] [layout_grid $oy]
    getcell $cell child 0 0

    set pitch [dict get $shape pitch]
    set strips {}
    set fingers {}
    for {set k 0} {$k <= [dict get $shape nf]} {incr k} {
        lappend strips [expr {$x + 0.145 + $k * $pitch}]
        if {$k > 0} {
            lappend fingers [expr {$x + 0.145 + ($k - 0.5) * $pitch}]
        }
    }
    return [dict create strips $strips fingers $fingers bottom $y \
        top [expr {$y + $dy2 - $dy1}] right [expr {$x + $dx2 - $dx1}] \
        gate [expr {$oy + [dict get $shape gate]}] pad [expr {[dict get $shape l] / 2.0 - 0.02}]]
}

# Metal1 over a diffusion strip, stretched from y1 to y2
proc stage12_strip {x y1 y2} {
    layout_rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Via1 from a strip up to a metal2 track spanning y1 to y2
proc stage12_drop {x y1 y2} {
    stage12_via via1 [expr {$x - 0.13}] [expr {$y1 + 0.15}] [expr {$x + 0.13}] [expr {$y2 - 0.15}]
}

# Metal1 bar over the gate contacts of fingers first to last (from 1)
proc stage12_gate_bar {placed first last {rise 0.6}} {
    set fingers [dict get $placed fingers]
    set pad [dict get $placed pad]
    set y [dict get $placed gate]
    set x1 [expr {[lindex $fingers [expr {$first - 1}]] - $pad}]
    set x2 [expr {[lindex $fingers [expr {$last - 1}]] + $pad}]
    layout_rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + $rise}]
    return [list $x1 $x2]
}

# A dummy: every strip runs down to the ring at y rail, and the gate contact
# joins the strip on the side given (0 left, 1 right)
proc stage12_dummy {placed rail side} {
    set strips [dict get $placed strips]
    set y [dict get $placed gate]
    foreach x $strips {
        stage12_strip $x $rail [dict get $placed bottom]
    }
    set outer [lindex $strips [expr {$side ? "end" : 0}]]
    set x1 [expr {min($outer, [lindex $strips 0] + 0.2)}]
    set x2 [expr {max($outer, [lindex $strips end] - 0.2)}]
    stage12_strip $outer [dict get $placed top] [expr {$y + 0.115}]
    layout_rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.115}] [expr {$x2 + 0.115}] [expr {$y + 0.115}]
}

# Tap ring on the centre lines x1 y1 x2 y2. kind n is an n+ ring in its own
# n-well, kind p a p+ ring on the substrate. sides lists the sides (b t l r)
# that also get mcon and metal1; the others stay on li, so wires may cross.
proc stage12_ring {kind x1 y1 x2 y2 sides} {
    if {$kind eq "n"} {
        set diffusion nsubdiff
        set contact nsubdiffcont
        set well 0.265
        layout_rect nwell [expr {$x1 - $well}] [expr {$y1 - $well}] [expr {$x2 + $well}] [expr {$y2 + $well}]
    } else {
        set diffusion psubdiff
        set contact psubdiffcont
    }
    # Contacts stop 0.395 um short of the corners, as in the kit's own rings
    set h 0.085
    set e 0.395
    set pieces [dict create \
        b [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]] \
        t [list [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]] \
        l [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]] \
        r [list [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]]]
    set cuts [dict create \
        b [list [expr {$x1 + $e}] [expr {$y1 - $h}] [expr {$x2 - $e}] [expr {$y1 + $h}]] \
        t [list [expr {$x1 + $e}] [expr {$y2 - $h}] [expr {$x2 - $e}] [expr {$y2 + $h}]] \
        l [list [expr {$x1 - $h}] [expr {$y1 + $e}] [expr {$x1 + $h}] [expr {$y2 - $e}]] \
        r [list [expr {$x2 - $h}] [expr {$y1 + $e}] [expr {$x2 + $h}] [expr {$y2 - $e}]]]
    foreach side {b t l r} {
        layout_rect $diffusion {*}[dict get $pieces $side]
        layout_rect li {*}[dict get $pieces $side]
        layout_rect $contact {*}[dict get $cuts $side]
    }
    set m 0.115
    foreach side $sides {
        layout_rect mcon {*}[dict get $cuts $side]
        switch $side {
            b {layout_rect metal1 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y1 + $m}]}
            t {layout_rect metal1 [expr {$x1 - $m}] [expr {$y2 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]}
            l {layout_rect metal1 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x1 + $m}] [expr {$y2 + $m}]}
            r {layout_rect metal1 [expr {$x2 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]}
        }
    }
}

# Pin on metal3 centred at x with its top at y, reached from a riser on
# metal1, metal2 or metal3 that ends under it
proc stage12_pin {name x y width riser} {
    set x1 [expr {$x - $width / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    set y1 [expr {$y - 1.5}]
    set inner [expr {min($width, 1.5) / 2.0 - 0.2}]
    if {$riser eq "metal1"} {
        layout_rect metal2 [expr {$x - $inner - 0.1}] $y1 [expr {$x + $inner + 0.1}] $y
        stage12_via via1 [expr {$x - $inner}] [expr {$y1 + 0.15}] [expr {$x + $inner}] [expr {$y1 + 0.55}]
    }
    if {$riser ne "metal3"} {
        stage12_via via2 [expr {$x - $inner}] [expr {$y - 0.75}] [expr {$x + $inner}] [expr {$y - 0.2}]
    }
    layout_rect metal3 $x1 $y1 $x2 $y
    layout_box $x1 $y1 $x2 $y
    label $name FreeSans [layout_grid 0.5] 0 0 0 c metal3
    port make
}

# Moves the finished block so that its bounding box starts at 0 0, then
# numbers the ports in the order of the subcircuit
proc stage12_finish {cell ports} {
    select top cell
    select area
    move to 0 0
    select clear
    set index 1
    foreach name $ports {
        findlabel $name
        port index $index
        incr index
    }
    save $cell
}

proc stage12_units_save {} {
    return [list [lindex [units] 0] [snap]]
}

proc stage12_units_restore {saved} {
    units [lindex $saved 0]
    snap [lindex $saved 1]
}

# DIFFERENTIAL STAGE
# Both blocks share one plan. The PMOS row in its n-well ring holds a dummy,
# the input pair on one diffusion as A B B A halves with the tail strips
# between the halves, a second dummy and the tail source. The NMOS row in its
# p+ ring below holds dummy, A, B, B, A, dummy as separate diffusions. A
# drains leave on metal2 to the left channel, B drains to the right one.
# Returns the risers that the caller extends to the pin row.
proc stage12_amplifier {block sizes nets} {
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set tail   [stage12_device ${block}_tail $pfet [dict get $sizes tail]]
    set pair   [stage12_device ${block}_pair $pfet [dict get $sizes pair]]
    set pdummy [stage12_device ${block}_pdummy $pfet [dict get $sizes pdummy]]
    set load   [stage12_device ${block}_load $nfet [dict get $sizes load]]
    set ndummy [stage12_device ${block}_ndummy $nfet [dict get $sizes ndummy]]
    set half [expr {[dict get $pair nf] / 4}]

    layout_clear $block
    set gap 1.0                      ;# diffusion to diffusion and to ring
    set inset [expr {$gap + 0.085}]  ;# ring centre line to diffusion

    # PMOS ROW
    set ring_left 10.5
    set ring_bottom 20.0
    set bottom [expr {$ring_bottom + $inset}]
    set x [expr {$ring_left + $inset}]
    set dummy_left [stage12_place ${block}_pdummy $pdummy $x $bottom]
    set x [expr {[dict get $dummy_left right] + $gap}]
    set pair_at [stage12_place ${block}_pair $pair $x $bottom]
    set x [expr {[dict get $pair_at right] + $gap}]
    set dummy_right [stage12_place ${block}_pdummy $pdummy $x $bottom]
    set x [expr {[dict get $dummy_right right] + $gap}]
    set tail_at [stage12_place ${block}_tail $tail $x $bottom]
    set ring_right [expr {[dict get $tail_at right] + $inset}]
    set gate [dict get $pair_at gate]
    set ring_top [expr {$gate + 0.6 + $inset}]
    stage12_ring n $ring_left $ring_bottom $ring_right $ring_top {b l r}

    # Drain tracks are 1 um tall, which keeps the capacitance on v1, v1r,
    # v2 and v2r down; the tail track sits under them.
    set track_tail [list [expr {$bottom + 0.3}] [expr {$bottom + 1.3}]]
    set track_a    [list [expr {$bottom + 1.9}] [expr {$bottom + 2.9}]]
    set track_b    [list [expr {$bottom + 3.5}] [expr {$bottom + 4.5}]]

    # PAIR STRIPS
    # Strip k is a tail strip when k and half have the same parity, so the
    # strips between the halves are tail strips.
    set strips [dict get $pair_at strips]
    for {set k 0} {$k < [llength $strips]} {incr k} {
        set sx [lindex $strips $k]
        if {($k - $half) % 2 == 0} {
            stage12_drop $sx {*}$track_tail
        } elseif {$k < $half || $k > 3 * $half} {
            stage12_drop $sx {*}$track_a
        } else {
            stage12_drop $sx {*}$track_b
        }
    }

    # PAIR GATES
    # The A halves join on a metal2 line over the gate bars, which runs on
    # over the left dummy to the A gate riser.
    lassign [stage12_gate_bar $pair_at 1 $half] a_x1 a_x2
    lassign [stage12_gate_bar $pair_at [expr {$half + 1}] [expr {3 * $half}]] b_x1 b_x2
    lassign [stage12_gate_bar $pair_at [expr {3 * $half + 1}] [expr {4 * $half}]] - a_x4
    set gate_a_x [lindex [dict get $dummy_left strips] 0]
    set gate_a_x [expr {($gate_a_x + [lindex [dict get $dummy_left strips] end]) / 2.0}]
    layout_rect metal2 [expr {$gate_a_x - 0.5}] [expr {$gate + 0.05}] $a_x4 [expr {$gate + 0.55}]
    set fingers [dict get $pair_at fingers]
    for {set f 1} {$f <= 4 * $half} {incr f} {
        if {$f > $half && $f <= 3 * $half} continue
        set fx [lindex $fingers [expr {$f - 1}]]
        stage12_via via1 [expr {$fx - 0.13}] [expr {$gate + 0.1}] [expr {$fx + 0.13}] [expr {$gate + 0.5}]
    }
    set gate_b_x [expr {($b_x1 + $b_x2) / 2.0}]

    # DUMMIES
    stage12_dummy $dummy_left $ring_bottom 0
    stage12_dummy $dummy_right $ring_bottom 1

    # TAIL SOURCE
    set strips [dict get $tail_at strips]
    for {set k 0} {$k < [llength $strips]} {incr k} {
        set sx [lindex $strips $k]
        if {$k % 2} {
            stage12_drop $sx {*}$track_tail
        } else {
            stage12_strip $sx $ring_bottom $bottom
        }
    }
    lassign [stage12_gate_bar $tail_at 1 [dict get $tail nf]] pb_x
    set pb_x [expr {$pb_x + 0.5}]

    # NMOS ROW
    # Sources face outwards for A and inwards for B.
    lassign [dict get $load box] lx1 ly1 lx2 ly2
    set load_w [expr {$lx2 - $lx1}]
    set load_h [expr {$ly2 - $ly1}]
    set n_rise [expr {[dict get $load gate] - $ly2}]
    set n_ring_top [expr {$ring_bottom - 3.0}]
    set n_ring_bottom [expr {$n_ring_top - $inset - 0.4 - $n_rise - $load_h - $inset}]
    set n_bottom [expr {$n_ring_bottom + $inset}]
    set x [expr {$ring_left + $inset}]
    set row {}
    foreach role {dummy a b b a dummy} {
        if {$role eq "dummy"} {
            lappend row [stage12_place ${block}_ndummy $ndummy $x $n_bottom]
        } else {
            lappend row [stage12_place ${block}_load $load $x $n_bottom]
        }
        set x [expr {$x + $load_w + $gap}]
    }
    set n_ring_right [expr {[dict get [lindex $row end] right] + $inset}]
    stage12_ring p $ring_left $n_ring_bottom $n_ring_right $n_ring_top {b t l r}

    set n_track_a [list $n_bottom [expr {$n_bottom + $load_h / 2.0 - 0.08}]]
    set n_track_b [list [expr {$n_bottom + $load_h / 2.0 + 0.08}] [expr {$n_bottom + $load_h}]]

    # NMOS WIRING
    # The A drain strips rise into the gate bar, which makes A the diode.
    set n_gate [dict get [lindex $row 1] gate]
    set n_top [dict get [lindex $row 1] top]
    stage12_dummy [lindex $row 0] $n_ring_bottom 0
    stage12_dummy [lindex $row 5] $n_ring_bottom 1
    foreach index {1 2 3 4} drain {1 0 1 0} side {a b b a} {
        set strips [dict get [lindex $row $index] strips]
        set dx [lindex $strips $drain]
        stage12_strip [lindex $strips [expr {1 - $drain}]] $n_ring_bottom $n_bottom
        if {$side eq "a"} {
            stage12_drop $dx {*}$n_track_a
            stage12_strip $dx $n_top $n_gate
        } else {
            stage12_drop $dx {*}$n_track_b
        }
    }
    set pad [dict get [lindex $row 1] pad]
    layout_rect metal1 [expr {[dict get [lindex $row 1] fingers] - $pad}] [expr {$n_gate - 0.115}] \
        [expr {[dict get [lindex $row 4] fingers] + $pad}] [expr {$n_gate + 0.4}]

    # CHANNELS
    # vss rises on metal1 at the far left, the drains on metal2 outside the
    # rings, vdd on metal1 from the n-well ring's right side. The vdd pin
    # keeps 3 um from the pb pin.
    set vss_x 1.5
    set drain_a_x 6.85
    set vdd_x [expr {max($ring_right + 1.385, $pb_x + 5.45)}]
    set drain_b_x [expr {$vdd_x + 5.35}]

    # ROUTES
    set pair_strips [dict get $pair_at strips]
    set tail_strips [dict get $tail_at strips]
    set first_tail [expr {$half % 2 ? 1 : 0}]
    layout_rect metal2 [expr {[lindex $pair_strips $first_tail] - 0.3}] [lindex $track_tail 0] \
        [expr {[lindex $tail_strips end-1] + 0.3}] [lindex $track_tail 1]
    set last_a [expr {$half % 2 ? "end" : "end-1"}]
    layout_rect metal2 [expr {$drain_a_x - 0.75}] [lindex $track_a 0] \
        [expr {[lindex $pair_strips $last_a] + 0.3}] [lindex $track_a 1]
    layout_rect metal2 [expr {[lindex $pair_strips [expr {$half + 1}]] - 0.3}] [lindex $track_b 0] \
        [expr {$drain_b_x + 0.75}] [lindex $track_b 1]
    set n_a_last [lindex [dict get [lindex $row 4] strips] 0]
    set n_b_first [lindex [dict get [lindex $row 2] strips] 0]
    layout_rect metal2 [expr {$drain_a_x - 0.75}] [lindex $n_track_a 0] \
        [expr {$n_a_last + 0.3}] [lindex $n_track_a 1]
    layout_rect metal2 [expr {$n_b_first - 0.3}] [lindex $n_track_b 0] \
        [expr {$drain_b_x + 0.75}] [lindex $n_track_b 1]
    set stub [expr {($n_ring_bottom + $n_ring_top) / 2.0}]
    layout_rect metal1 [expr {$vss_x - 1.0}] [expr {$stub - 1.0}] $ring_left [expr {$stub + 1.0}]

    set risers [list \
        vss [list metal1 $vss_x 2.0 3.0 [expr {$stub - 1.0}]] \
        [dict get $nets drain_a] [list metal2 $drain_a_x 1.5 1.5 [lindex $n_track_a 0]] \
        [dict get $nets gate_a] [list metal2 $gate_a_x 1.0 1.5 [expr {$gate + 0.05}]] \
        [dict get $nets gate_b] [list metal1 $gate_b_x 1.0 1.5 $gate] \
        pb [list metal1 $pb_x 1.0 1.5 [dict get $tail_at gate]] \
        vdd [list metal1 [expr {($ring_right - 0.115 + $vdd_x + 1.5) / 2.0}] \
            [expr {$vdd_x + 1.615 - $ring_right}] 3.0 [expr {$ring_top - 1.0}] $vdd_x] \
        [dict get $nets drain_b] [list metal2 $drain_b_x 1.5 1.5 [lindex $n_track_b 0]]]
    return [dict create risers $risers ring_top $ring_top n_ring_bottom $n_ring_bottom \
        right [expr {$drain_b_x + 0.75}] gate_a_x $gate_a_x drain_b_x $drain_b_x vdd_x $vdd_x]
}

# Each riser is {layer x width pin_width y_start ?pin_x?}
proc stage12_pins {risers pin_top} {
    foreach {name riser} $risers {
        lassign $riser layer x width pin_width y_start pin_x
        if {$pin_x eq ""} {
            set pin_x $x
        }
        layout_rect $layer [expr {$x - $width / 2.0}] $y_start [expr {$x + $width / 2.0}] $pin_top
        stage12_pin $name $pin_x $pin_top $pin_width $layer
    }
}

# STAGE 1

proc draw_eo_stage1 {} {
    set saved [stage12_units_save]
    units internal
    snap internal

    # SIZES
    # w is per finger, from circuit/eo_stage1.spice
    set sizes {
        tail   {w 4 l 1 nf 6}
        pair   {w 8 l 1.2 nf 60}
        pdummy {w 8 l 1.2 nf 1}
        load   {w 3.5 l 3 nf 1}
        ndummy {w 3.5 l 3 nf 1}
    }
    set nets {drain_a v1r drain_b v1 gate_a vg gate_b vref}

    set plan [stage12_amplifier eo_stage1 $sizes $nets]
    stage12_pins [dict get $plan risers] [expr {[dict get $plan ring_top] + 3.085}]
    stage12_finish eo_stage1 {vdd vss vg vref v1 v1r pb}
    stage12_units_restore $saved
}

# STAGE 2

# Draws a MIM capacitor cell and returns its bottom plate and capm boxes
proc stage12_cap {cell w l} {
    layout_clear $cell
    set type sky130_fd_pr__cap_mim_m3_1
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] [list w $w l $l]]
    save $cell
    select top cell
    set whole [box values]
    select area metal3
    set plate [lmap value [select bbox] {magic::i2u $value}]
    select clear
    box values {*}$whole
    select area mimcap
    set cap [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return [dict create plate $plate cap $cap]
}

# Places a capacitor with its bottom plate's upper-left corner at x y and
# returns the plate and capm boxes in block coordinates
proc stage12_place_cap {cell shape x y} {
    lassign [dict get $shape plate] px1 py1 px2 py2
    set ox [expr {$x - $px1}]
    set oy [expr {$y - $py2}]
    box values [layout_grid $ox] [layout_grid $oy] [layout_grid $ox] [layout_grid $oy]
    getcell $cell child 0 0
    set placed {}
    foreach key {plate cap} {
        lassign [dict get $shape $key] x1 y1 x2 y2
        dict set placed $key [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
    }
    return $placed
}

# Brings a top plate up on a metal4 tab at x1 x2 to a metal3 island over
# y1 y2, where a via2 at the far end (side 1 right, -1 left) reaches metal2.
# Returns the x range of the via2.
proc stage12_top_plate {cap x1 x2 y1 y2 side} {
    set top [expr {[lindex [dict get $cap cap] 3] - 0.5}]
    layout_rect metal4 $x1 $top $x2 $y2
    stage12_via via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.25}] [expr {$x2 - 0.2}] [expr {$y2 - 0.25}]
    if {$side > 0} {
        set v1 [expr {$x2 + 0.9}]
        set v2 [expr {$x2 + 1.7}]
        layout_rect metal3 [expr {$x1 - 0.3}] $y1 [expr {$v2 + 0.3}] $y2
    } else {
        set v1 [expr {$x1 - 1.7}]
        set v2 [expr {$x1 - 0.9}]
        layout_rect metal3 [expr {$v1 - 0.3}] $y1 [expr {$x2 + 0.3}] $y2
    }
    stage12_via via2 $v1 [expr {$y1 + 0.25}] $v2 [expr {$y2 - 0.25}]
    return [list $v1 $v2]
}

proc draw_eo_stage2 {} {
    set saved [stage12_units_save]
    units internal
    snap internal

    # SIZES
    # w is per finger, from circuit/eo_stage2.spice. XMN1 and XMN2 are two
    # fingers each, one finger in each half of the common centroid.
    set sizes {
        tail   {w 4 l 1 nf 4}
        pair   {w 8 l 0.35 nf 32}
        pdummy {w 8 l 0.35 nf 1}
        load   {w 3 l 1 nf 1}
        ndummy {w 3 l 1 nf 1}
    }
    set cm1_size {15.8 15.8}
    set cm2_size {27.4 27.4}
    set nets {drain_a v2r drain_b v2 gate_a v1 gate_b v1r}

    set cm1 [stage12_cap eo_stage2_cm1 {*}$cm1_size]
    set cm2 [stage12_cap eo_stage2_cm2 {*}$cm2_size]
    set plan [stage12_amplifier eo_stage2 $sizes $nets]

    # CAPACITORS
    # Cm2 then Cm1 to the right of the v2 channel, tops aligned. Above them
    # run two bands: v2 to the Cm2 top plate, then v1 to the Cm1 top plate.
    # The metal3 islands keep 1.5 um from the plates (capm.2b asks 1.2 um
    # from the bottom plate, Magic 1.34 um from capm).
    lassign [dict get $cm2 plate] x1 y1 x2 y2
    set cap_top [expr {[dict get $plan n_ring_bottom] + $y2 - $y1}]
    set band_v2 [list [expr {$cap_top + 1.5}] [expr {$cap_top + 2.5}]]
    set band_v1 [list [expr {$cap_top + 3.1}] [expr {$cap_top + 4.1}]]
    set pin_top [expr {$cap_top + 6.0}]
    set x [expr {[dict get $plan right] + 2.5}]
    set cm2_at [stage12_place_cap eo_stage2_cm2 $cm2 $x $cap_top]
    set x [expr {[lindex [dict get $cm2_at plate] 2] + 3.0}]
    set cm1_at [stage12_place_cap eo_stage2_cm1 $cm1 $x $cap_top]

    # BOTTOM PLATES AND V3
    set gap_x1 [lindex [dict get $cm2_at plate] 2]
    set gap_x2 [lindex [dict get $cm1_at plate] 0]
    set v3_x [expr {($gap_x1 + $gap_x2) / 2.0}]
    layout_rect metal3 $gap_x1 [expr {$cap_top - 3.0}] $gap_x2 $cap_top
    layout_rect metal3 [expr {$v3_x - 0.75}] [expr {$cap_top - 3.0}] [expr {$v3_x + 0.75}] $pin_top

    # TOP PLATES
    set cap_x1 [lindex [dict get $cm2_at cap] 0]
    set via [stage12_top_plate $cm2_at [expr {$cap_x1 + 1.0}] [expr {$cap_x1 + 2.0}] {*}$band_v2 -1]
    layout_rect metal2 [expr {[dict get $plan drain_b_x] - 0.75}] [expr {[lindex $band_v2 0] + 0.1}] \
        [expr {[lindex $via 1] + 0.1}] [expr {[lindex $band_v2 1] - 0.1}]

    set cap_x2 [lindex [dict get $cm1_at cap] 2]
    set via [stage12_top_plate $cm1_at [expr {$cap_x2 - 2.5}] [expr {$cap_x2 - 1.5}] {*}$band_v1 -1]
    set low [expr {[lindex $band_v1 0] + 0.1}]
    set high [expr {[lindex $band_v1 1] - 0.1}]
    set jump_x [dict get $plan drain_b_x]
    layout_rect metal2 [expr {[dict get $plan gate_a_x] - 0.5}] $low [expr {$jump_x - 1.3}] $high
    layout_rect metal2 [expr {$jump_x + 1.3}] $low [expr {[lindex $via 1] + 0.1}] $high
    layout_rect metal1 [expr {$jump_x - 1.9}] $low [expr {$jump_x + 1.9}] $high
    stage12_via via1 [expr {$jump_x - 1.8}] [expr {$low + 0.15}] [expr {$jump_x - 1.4}] [expr {$high - 0.15}]
    stage12_via via1 [expr {$jump_x + 1.4}] [expr {$low + 0.15}] [expr {$jump_x + 1.8}] [expr {$high - 0.15}]

    # PINS
    stage12_pins [dict get $plan risers] $pin_top
    stage12_pin v3 $v3_x $pin_top 1.5 metal3
    stage12_finish eo_stage2 {vdd vss v1 v1r v2 v2r v3 pb}
    stage12_units_restore $saved
}

# HELPERS

proc stage3_via1 {x1 y1 x2 y2} {
    layout_rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    layout_rect metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    layout_rect via1 $x1 $y1 $x2 $y2
}

# minimum via1 centred at x y
proc stage3_via1_at {x y} {
    stage3_via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stage3_via2 {x1 y1 x2 y2} {
    layout_rect metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    layout_rect metal3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    layout_rect via2 $x1 $y1 $x2 $y2
}

# Draws one generator device and reads its shape back from the saved file,
# relative to the cell origin.
proc stage3_device {cell type params} {
    layout_clear $cell
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] {guard 0} $params]
    save $cell

    set scale 0.005
    set section ""
    set strips {}
    set gates {}
    set diffusion {1e9 1e9 -1e9 -1e9}
    set pads {1e9 -1e9}
    set file [open $cell.mag r]
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> section]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lassign [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}] x1 y1 x2 y2
            switch $section {
                ndiff - pdiff {
                    lassign $diffusion dx1 dy1 dx2 dy2
                    set diffusion [list [expr {min($dx1, $x1)}] [expr {min($dy1, $y1)}] \
                        [expr {max($dx2, $x2)}] [expr {max($dy2, $y2)}]]
                }
                ndiffc - pdiffc {
                    lappend strips [format %.3f [expr {($x1 + $x2) / 2.0}]]
                }
                polycont {
                    lappend gates [format %.3f [expr {($x1 + $x2) / 2.0}]]
                    set halfpad [expr {($x2 - $x1) / 2.0 + 0.06}]
                    set pads [list [expr {min([lindex $pads 0], $y1 - 0.03)}] \
                        [expr {max([lindex $pads 1], $y2 + 0.03)}]]
                }
            }
        }
    }
    close $file

    return [dict create cell $cell diffusion $diffusion \
        strips [lsort -real -unique $strips] gates [lsort -real -unique $gates] \
        pads $pads halfpad $halfpad]
}

# one of several equal pieces of a device
proc stage3_half {cell type size pieces side} {
    lassign $size width length fingers
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set nf [expr {$fingers / $pieces}]
    set w [expr {double($width) / $fingers}]
    return [stage3_device $cell $type [dict merge $contacts [list w $w l $length nf $nf]]]
}

proc stage3_dummy {cell type size side} {
    lassign $size width length fingers
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set w [expr {double($width) / $fingers}]
    return [stage3_device $cell $type [dict merge $contacts [list w $w l $length nf 1]]]
}

# row of device cells centred on xc, diffusion bottom at y
proc stage3_row {shapes xc y gap} {
    set width [expr {-$gap}]
    foreach shape $shapes {
        lassign [dict get $shape diffusion] dx1 dy1 dx2 dy2
        set width [expr {$width + $dx2 - $dx1 + $gap}]
    }
    set x [expr {$xc - $width / 2.0}]
    set placed {}
    foreach shape $shapes {
        lassign [dict get $shape diffusion] dx1 dy1 dx2 dy2
        set ox [expr {$x - $dx1}]
        set oy [expr {$y - $dy1}]
        box values [layout_grid $ox] [layout_grid $oy] [layout_grid $ox] [layout_grid $oy]
        getcell [dict get $shape cell] child 0 0

        set piece $shape
        dict set piece strips [lmap value [dict get $shape strips] {expr {$value + $ox}}]
        dict set piece gates [lmap value [dict get $shape gates] {expr {$value + $ox}}]
        dict set piece diffusion [list [expr {$dx1 + $ox}] [expr {$dy1 + $oy}] \
            [expr {$dx2 + $ox}] [expr {$dy2 + $oy}]]
        dict set piece pads [lmap value [dict get $shape pads] {expr {$value + $oy}}]
        lappend placed $piece
        set x [expr {$x + $dx2 - $dx1 + $gap}]
    }
    return $placed
}

proc stage3_row_width {shapes gap} {
    set width [expr {-$gap}]
    foreach shape $shapes {
        lassign [dict get $shape diffusion] dx1 dy1 dx2 dy2
        set width [expr {$width + $dx2 - $dx1 + $gap}]
    }
    return $width
}

# strips of one piece: even (both ends) or odd
proc stage3_strips {piece parity} {
    set chosen {}
    set index 0
    foreach x [dict get $piece strips] {
        if {($index % 2 == 0) == ($parity eq "even")} {
            lappend chosen $x
        }
        incr index
    }
    return $chosen
}

proc stage3_centre {piece} {
    lassign [dict get $piece diffusion] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# metal1 strips carried from the diffusion edge to a bar
proc stage3_extend {xs y1 y2} {
    foreach x $xs {
        layout_rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    }
}

# via1 on each strip under a metal2 track from y1 to y2
proc stage3_track {xs y1 y2 {left ""} {right ""}} {
    foreach x $xs {
        layout_rect metal1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
        layout_rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
    }
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    if {$left ne ""} {set x1 [expr {min($x1, $left)}]}
    if {$right ne ""} {set x2 [expr {max($x2, $right)}]}
    layout_rect metal2 $x1 $y1 $x2 $y2
}

# gate bar over the pads of the given pieces, widened away from the diffusion
proc stage3_gate_bar {pieces side {left ""} {right ""}} {
    set first [lindex $pieces 0]
    set last [lindex $pieces end]
    set halfpad [dict get $first halfpad]
    if {$left eq ""} {set left [expr {[lindex [dict get $first gates] 0] - $halfpad}]}
    if {$right eq ""} {set right [expr {[lindex [dict get $last gates] end] + $halfpad}]}
    lassign [dict get $first pads] y1 y2
    if {$side eq "top"} {
        set y2 [expr {$y2 + 0.27}]
    } else {
        set y1 [expr {$y1 - 0.27}]
    }
    layout_rect metal1 $left $y1 $right $y2
    return [list $left $y1 $right $y2]
}

# dummy gate, source and drain joined in metal1
proc stage3_dummy_join {piece reach} {
    lassign [dict get $piece strips] s1 s2
    lassign [dict get $piece diffusion] x1 y1 x2 y2
    lassign [dict get $piece pads] p1 p2
    set bottom [expr {min($y1, $p1)}]
    set top [expr {max($y2, $p2)}]
    if {$reach < $bottom} {set bottom $reach}
    if {$reach > $top} {set top $reach}
    layout_rect metal1 [expr {$s1 - 0.115}] $bottom [expr {$s2 + 0.115}] $top
}

# local interconnect from a dummy's outer strip to the guard ring at x
proc stage3_dummy_tie {piece x} {
    lassign [dict get $piece strips] s1 s2
    lassign [dict get $piece diffusion] x1 y1 x2 y2
    set strip [expr {abs($x - $s1) < abs($x - $s2) ? $s1 : $s2}]
    set y [expr {($y1 + $y2) / 2.0}]
    layout_rect li $strip [expr {$y - 0.25}] $x [expr {$y + 0.25}]
}

# tap ring: tap 0.53 wide with a contact strip and local interconnect over it
proc stage3_ring {x1 y1 x2 y2 kind} {
    if {$kind eq "n"} {
        set tap nsd
        set contact nsc
    } else {
        set tap psd
        set contact psc
    }
    set sides [list \
        [list $x1 $y1 [expr {$x1 + 0.53}] $y2] \
        [list [expr {$x2 - 0.53}] $y1 $x2 $y2] \
        [list $x1 $y1 $x2 [expr {$y1 + 0.53}]] \
        [list $x1 [expr {$y2 - 0.53}] $x2 $y2]]
    foreach side $sides {
        layout_rect $tap {*}$side
        layout_rect li {*}$side
    }
    set cx1 [expr {$x1 + 0.265}]
    set cx2 [expr {$x2 - 0.265}]
    set cy1 [expr {$y1 + 0.265}]
    set cy2 [expr {$y2 - 0.265}]
    layout_rect $contact [expr {$cx1 - 0.085}] [expr {$cy1 + 0.4}] [expr {$cx1 + 0.085}] [expr {$cy2 - 0.4}]
    layout_rect $contact [expr {$cx2 - 0.085}] [expr {$cy1 + 0.4}] [expr {$cx2 + 0.085}] [expr {$cy2 - 0.4}]
    layout_rect $contact [expr {$cx1 + 0.4}] [expr {$cy1 - 0.085}] [expr {$cx2 - 0.4}] [expr {$cy1 + 0.085}]
    layout_rect $contact [expr {$cx1 + 0.4}] [expr {$cy2 - 0.085}] [expr {$cx2 - 0.4}] [expr {$cy2 + 0.085}]
}

# tap strip across a ring, bottom edge at y
proc stage3_tap_strip {x1 x2 y kind} {
    set tap [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set y2 [expr {$y + 0.53}]
    layout_rect $tap $x1 $y $x2 $y2
    layout_rect li $x1 $y $x2 $y2
    layout_rect $contact [expr {$x1 + 0.665}] [expr {$y + 0.18}] [expr {$x2 - 0.665}] [expr {$y2 - 0.18}]
}

# mcon strip down one ring side, under a rail
proc stage3_ring_strap {x y1 y2} {
    layout_rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
}

# metal3 pin on the top edge
proc stage3_pin {name x width top riser} {
    set half [expr {$width / 2.0}]
    set x1 [expr {$x - $half}]
    set x2 [expr {$x + $half}]
    set y1 [expr {$top - 1.5}]
    layout_rect metal2 $x1 $y1 $x2 $top
    if {$riser eq "metal1"} {
        stage3_via1 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y1 + 0.6}]
    }
    stage3_via2 [expr {$x1 + 0.2}] [expr {$top - 0.85}] [expr {$x2 - 0.2}] [expr {$top - 0.2}]
    layout_rect metal3 $x1 $y1 $x2 $top
    box values [layout_grid $x1] [layout_grid $y1] [layout_grid $x2] [layout_grid $top]
    label $name FreeSans [layout_grid 0.5] 0 0 0 c metal3
    port make
}

# A vertical metal2 line drops to metal1 between y_high and y_low to pass
# under the metal2 tracks of a channel.
proc stage3_crossing {x y_low y_high} {
    stage3_via1_at $x $y_low
    stage3_via1_at $x $y_high
    layout_rect metal1 [expr {$x - 0.18}] [expr {$y_low - 0.18}] [expr {$x + 0.18}] [expr {$y_high + 0.18}]
}

# BLOCK

proc draw_eo_stage3 {} {
    # DEVICE SIZES
    # total width, length and fingers per device, as in the netlist
    set load_size   {60 0.42 12}   ;# XMp, XMpr
    set pair_size   {150 0.3 30}   ;# XMn, XMnr
    set follow_size {40 0.35 8}    ;# XMf, XMfr
    set source_size {64 1 16}      ;# XMsf, XMsfr
    set tail_size   {480 2 120}    ;# XMtail
    set tail_rows   6

    set pfet sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set gap 0.5                    ;# diffusion gap between pieces in a row
    set ring_clear 0.8             ;# ring tap to the outermost diffusion
    set tail_nf [expr {[lindex $tail_size 2] / $tail_rows}]

    # DEVICE CELLS
    set load   [stage3_half eo_stage3_load $pfet $load_size 2 bottom]
    set pair   [stage3_half eo_stage3_pair $nfet $pair_size 2 bottom]
    set follow [stage3_half eo_stage3_follower $pfet $follow_size 2 bottom]
    set source [stage3_half eo_stage3_source $pfet $source_size 2 top]
    set tail   [stage3_half eo_stage3_tail $nfet $tail_size $tail_rows top]
    # Dummies of the load, source and tail rows sit on the rail of their
    # row's outer bar, so their pads face that bar.
    set load_dummy   [stage3_dummy eo_stage3_load_dummy $pfet $load_size top]
    set pair_dummy   [stage3_dummy eo_stage3_pair_dummy $nfet $pair_size bottom]
    set follow_dummy [stage3_dummy eo_stage3_follower_dummy $pfet $follow_size bottom]
    set source_dummy [stage3_dummy eo_stage3_source_dummy $pfet $source_size bottom]
    set tail_dummy   [stage3_dummy eo_stage3_tail_dummy $nfet $tail_size bottom]

    set load_row   [list $load_dummy $load $load $load $load $load_dummy]
    set pair_row   [list $pair_dummy $pair $pair $pair $pair $pair_dummy]
    set follow_row [list $follow_dummy $follow $follow $follow $follow $follow_dummy]
    set source_row [list $source_dummy $source $source $source $source $source_dummy]
    set tail_row   [list $tail_dummy $tail $tail_dummy]

    # FLOORPLAN
    # Rows from the top are the load in its own n-well, the pair, the
    # followers over their sources in a shared n-well, then the tail. Side
    # lines run down in metal1 and enter the rows in metal2, so they cross
    # freely. Guard rings carry local interconnect only, so metal1 crosses them.
    set core 0
    foreach shapes [list $load_row $pair_row $follow_row $source_row $tail_row] {
        set core [expr {max($core, [stage3_row_width $shapes $gap])}]
    }
    set v2_x 0.75
    set pbf_x 5.5
    set nb_x 10.25
    set vdd_x1 14.25
    set vdd_x2 17.25
    set ring_x1 [expr {$vdd_x2 - 0.37 - 0.53}]
    set core_x1 [expr {$ring_x1 + 0.53 + $ring_clear}]
    set core_x2 [expr {$core_x1 + $core}]
    set xc [expr {($core_x1 + $core_x2) / 2.0}]
    set ring_x2 [expr {$core_x2 + $ring_clear + 0.53}]
    set vss_x1 [expr {$ring_x2 - 0.53 - 0.37}]
    set vss_x2 [expr {$vss_x1 + 3.0}]
    set v2r_x [expr {$vss_x2 + 4.0}]
    set tail_x [expr {$v2r_x + 1.5}]
    set ring_mid1 [expr {$ring_x1 + 0.265}]
    set ring_mid2 [expr {$ring_x2 - 0.265}]

    layout_clear eo_stage3

    # TAIL ROWS
    # nb bar on top, vss bar below, tail track across the middle
    set tail_ring_y1 0.0
    lassign [dict get $tail diffusion] dx1 dy1 dx2 dy2
    set tail_w [expr {$dy2 - $dy1}]
    set pad_top [expr {[lindex [dict get $tail pads] 1] - $dy2 + 0.27}]
    set y [expr {$tail_ring_y1 + 0.53 + 0.5 + 0.95}]
    set tail_tracks {}
    for {set row 0} {$row < $tail_rows} {incr row} {
        set placed [stage3_row $tail_row $xc $y $gap]
        lassign $placed left middle right
        set top [expr {$y + $tail_w}]
        stage3_extend [stage3_strips $middle even] [expr {$y - 0.95}] $y
        layout_rect metal1 [expr {[lindex [dict get $left strips] 0] - 0.115}] [expr {$y - 0.95}] \
            [expr {$vss_x1 + 0.5}] [expr {$y - 0.45}]
        foreach dummy [list $left $right] {
            stage3_dummy_join $dummy [expr {$y - 0.45}]
        }
        set bar [stage3_gate_bar [list $middle] top $nb_x]
        if {$row == 0} {set nb_bottom [lindex $bar 1]}
        set track_y1 [expr {$y + $tail_w / 2.0 - 0.6}]
        set track_y2 [expr {$y + $tail_w / 2.0 + 0.6}]
        stage3_track [stage3_strips $middle odd] $track_y1 $track_y2 "" [expr {$tail_x + 0.2}]
        stage3_via1 [expr {$tail_x - 0.13}] [expr {$track_y1 + 0.1}] [expr {$tail_x + 0.13}] [expr {$track_y2 - 0.1}]
        lappend tail_tracks $track_y1
        set y [expr {$top + $pad_top + 0.5 + 0.95}]
        # Latch-up asks for a substrate tap within 15 um of every diffusion,
        # so a tap strip crosses the tail between its halves.
        if {$row == $tail_rows / 2 - 1} {
            stage3_tap_strip $ring_x1 $ring_x2 [expr {$y - 0.95}] p
            set y [expr {$y + 0.53 + 0.5}]
        }
    }
    set tail_ring_y2 [expr {$y - 0.95 + 0.53}]
    stage3_ring $ring_x1 $tail_ring_y1 $ring_x2 $tail_ring_y2 p
    stage3_ring_strap $ring_mid2 $tail_ring_y1 $tail_ring_y2

    # SOURCE ROW
    # vdd bar below, pbf bar on top, f2 on the upper track and f2r on the lower
    set well2_y1 [expr {$tail_ring_y2 + 1.0}]
    set ring2_y1 [expr {$well2_y1 + 0.25}]
    lassign [dict get $source diffusion] dx1 dy1 dx2 dy2
    set y [expr {$ring2_y1 + 0.53 + 0.5 + 0.95}]
    set placed [stage3_row $source_row $xc $y $gap]
    lassign $placed dummy_a sf_a sf_b sf_c sf_d dummy_b
    set top [expr {$y + $dy2 - $dy1}]
    foreach piece [list $sf_a $sf_b $sf_c $sf_d] {
        stage3_extend [stage3_strips $piece even] [expr {$y - 0.95}] $y
    }
    layout_rect metal1 $vdd_x2 [expr {$y - 0.95}] \
        [expr {[lindex [dict get $dummy_b strips] end] + 0.115}] [expr {$y - 0.45}]
    foreach dummy [list $dummy_a $dummy_b] {
        stage3_dummy_join $dummy [expr {$y - 0.45}]
    }
    set source_left [expr {[lindex [dict get $dummy_a strips] 0] - 0.115}]
    lassign [stage3_gate_bar [list $sf_a $sf_b $sf_c $sf_d] top $source_left] gx1 gy1 gx2 source_top
    set pbf_y [expr {($gy1 + $source_top) / 2.0}]
    stage3_via1_at [expr {$source_left + 0.3}] $pbf_y
    stage3_via1_at $pbf_x $pbf_y
    layout_rect metal2 $pbf_x [expr {$pbf_y - 0.18}] [expr {$source_left + 0.3}] [expr {$pbf_y + 0.18}]
    set upper_y1 [expr {$top - 1.7}]
    set upper_y2 [expr {$top - 0.7}]
    set lower_y1 [expr {$y + 0.7}]
    set lower_y2 [expr {$y + 1.7}]
    set f2_left [expr {$xc - 1.0}]
    set f2_right [expr {$xc + 1.0}]
    set f2r_left [expr {$xc - 12.0}]
    set f2r_right [expr {$xc + 12.0}]
    stage3_track [concat [stage3_strips $sf_b odd] [stage3_strips $sf_c odd]] $upper_y1 $upper_y2
    layout_rect metal2 [expr {$f2r_left - 0.2}] $lower_y1 [expr {$f2r_right + 0.2}] $lower_y2
    stage3_track [concat [stage3_strips $sf_a odd] [stage3_strips $sf_d odd]] $lower_y1 $lower_y2 \
        [expr {[lindex [stage3_strips $sf_a odd] 0] - 0.2}] [expr {[lindex [stage3_strips $sf_d odd] end] + 0.2}]

    # FOLLOWER CHANNEL
    # v2 and v2r tracks in metal2, crossed by f2 and f2r in metal1
    set cross_low [expr {$source_top + 0.3 + 0.18}]
    set v2r_y1 [expr {$cross_low + 0.18 + 0.3}]
    set v2r_y2 [expr {$v2r_y1 + 0.4}]
    set v2_y1 [expr {$v2r_y2 + 0.3}]
    set v2_y2 [expr {$v2_y1 + 0.4}]
    set cross_high [expr {$v2_y2 + 0.3 + 0.18}]
    foreach x [list $f2_left $f2_right] {
        layout_rect metal2 [expr {$x - 0.2}] $upper_y1 [expr {$x + 0.2}] $cross_low
        stage3_crossing $x $cross_low $cross_high
    }
    foreach x [list $f2r_left $f2r_right] {
        layout_rect metal2 [expr {$x - 0.2}] $lower_y1 [expr {$x + 0.2}] $cross_low
        stage3_crossing $x $cross_low $cross_high
    }

    # FOLLOWER ROW
    # gates v2 and v2r below, vss bar on top, f2 and f2r sources on one track
    lassign [dict get $follow diffusion] dx1 dy1 dx2 dy2
    set pad_depth [expr {$dy1 - [lindex [dict get $follow pads] 0] + 0.27}]
    set y [expr {$cross_high + 0.18 + 0.3 + $pad_depth}]
    set placed [stage3_row $follow_row $xc $y $gap]
    lassign $placed dummy_a mf_a mf_b mf_c mf_d dummy_b
    set top [expr {$y + $dy2 - $dy1}]
    foreach piece [list $mf_a $mf_b $mf_c $mf_d] {
        stage3_extend [stage3_strips $piece even] $top [expr {$top + 0.95}]
    }
    layout_rect metal1 [expr {[lindex [stage3_strips $mf_a even] 0] - 0.115}] [expr {$top + 0.45}] \
        [expr {$vss_x1 + 0.5}] [expr {$top + 0.95}]
    foreach dummy [list $dummy_a $dummy_b] {
        stage3_dummy_join $dummy $y
    }
    stage3_dummy_tie $dummy_a $ring_mid1
    stage3_dummy_tie $dummy_b $ring_mid2
    lassign [stage3_gate_bar [list $mf_a] bottom] x1 bar_y1 x2 bar_y2
    set v2r_stub_a [stage3_centre $mf_a]
    set v2r_stub_d [stage3_centre $mf_d]
    stage3_gate_bar [list $mf_b $mf_c] bottom
    stage3_gate_bar [list $mf_d] bottom
    foreach {x track_y1 track_y2} [list $v2r_stub_a $v2r_y1 $v2r_y2 $xc $v2_y1 $v2_y2 $v2r_stub_d $v2r_y1 $v2r_y2] {
        set middle [expr {($track_y1 + $track_y2) / 2.0}]
        layout_rect metal1 [expr {$x - 0.18}] [expr {$middle - 0.18}] [expr {$x + 0.18}] $bar_y1
        stage3_via1_at $x $middle
    }
    layout_rect metal2 $v2_x $v2_y1 $xc $v2_y2
    stage3_via1_at $v2_x [expr {($v2_y1 + $v2_y2) / 2.0}]
    layout_rect metal2 $v2r_stub_a $v2r_y1 $v2r_x $v2r_y2
    stage3_via1_at $v2r_x [expr {($v2r_y1 + $v2r_y2) / 2.0}]
    set track_y1 [expr {$y + ($dy2 - $dy1) / 2.0 - 0.6}]
    set track_y2 [expr {$track_y1 + 1.2}]
    stage3_track [stage3_strips $mf_a odd] $track_y1 $track_y2 [expr {$f2r_left - 0.2}]
    stage3_track [concat [stage3_strips $mf_b odd] [stage3_strips $mf_c odd]] $track_y1 $track_y2 \
        [expr {$f2_left - 0.2}] [expr {$f2_right + 0.2}]
    stage3_track [stage3_strips $mf_d odd] $track_y1 $track_y2 "" [expr {$f2r_right + 0.2}]
    set ring2_y2 [expr {$top + 0.95 + 0.5 + 0.53}]
    set well2_y2 [expr {$ring2_y2 + 0.25}]
    stage3_ring $ring_x1 $ring2_y1 $ring_x2 $ring2_y2 n
    stage3_ring_strap $ring_mid1 $ring2_y1 $ring2_y2
    layout_rect nwell [expr {$ring_x1 - 0.25}] $well2_y1 [expr {$ring_x2 + 0.25}] $well2_y2
    foreach x [list $f2_left $f2_right $f2r_left $f2r_right] {
        layout_rect metal2 [expr {$x - 0.2}] $cross_high [expr {$x + 0.2}] $track_y2
    }
    set follow_track_y2 $track_y2

    # PAIR ROW
    # gates f2 and f2r below, tail bar on top, v3 and d3 drains on one track
    set ring1_y1 [expr {$well2_y2 + 1.0}]
    lassign [dict get $pair diffusion] dx1 dy1 dx2 dy2
    set pad_depth [expr {$dy1 - [lindex [dict get $pair pads] 0] + 0.27}]
    set y [expr {$ring1_y1 + 0.53 + 0.5 + $pad_depth}]
    set placed [stage3_row $pair_row $xc $y $gap]
    lassign $placed dummy_a mn_a mn_b mn_c mn_d dummy_b
    set top [expr {$y + $dy2 - $dy1}]
    foreach piece [list $mn_a $mn_b $mn_c $mn_d] {
        stage3_extend [stage3_strips $piece even] $top [expr {$top + 0.95}]
    }
    set tail_hop [expr {[lindex [dict get $dummy_b strips] end] + 0.8}]
    layout_rect metal1 [expr {[lindex [stage3_strips $mn_a even] 0] - 0.115}] [expr {$top + 0.45}] \
        [expr {$tail_hop + 0.2}] [expr {$top + 0.95}]
    stage3_via1_at $tail_hop [expr {$top + 0.7}]
    stage3_via1_at $tail_x [expr {$top + 0.7}]
    layout_rect metal2 $tail_hop [expr {$top + 0.52}] $tail_x [expr {$top + 0.88}]
    layout_rect metal1 [expr {$tail_x - 0.2}] [lindex $tail_tracks 0] [expr {$tail_x + 0.2}] [expr {$top + 0.88}]
    foreach dummy [list $dummy_a $dummy_b] {
        stage3_dummy_join $dummy $y
    }
    stage3_dummy_tie $dummy_a $ring_mid1
    stage3_dummy_tie $dummy_b $ring_mid2
    lassign [stage3_gate_bar [list $mn_a] bottom] x1 bar_y1 x2 bar_y2
    stage3_gate_bar [list $mn_b $mn_c] bottom
    stage3_gate_bar [list $mn_d] bottom
    set bar_middle [expr {($bar_y1 + $bar_y2) / 2.0}]
    foreach x [list $f2_left $f2_right $f2r_left $f2r_right] {
        layout_rect metal2 [expr {$x - 0.2}] $follow_track_y2 [expr {$x + 0.2}] $bar_middle
        stage3_via1_at $x $bar_middle
    }
    set track_y1 [expr {$y + ($dy2 - $dy1) / 2.0 - 0.6}]
    set track_y2 [expr {$track_y1 + 1.2}]
    set d3_left [stage3_centre $mn_a]
    set d3_right [stage3_centre $mn_d]
    stage3_track [stage3_strips $mn_a odd] $track_y1 $track_y2
    stage3_track [concat [stage3_strips $mn_b odd] [stage3_strips $mn_c odd]] $track_y1 $track_y2
    stage3_track [stage3_strips $mn_d odd] $track_y1 $track_y2
    set ring1_y2 [expr {$top + 0.95 + 0.5 + 0.53}]
    stage3_ring $ring_x1 $ring1_y1 $ring_x2 $ring1_y2 p
    stage3_ring_strap $ring_mid2 $ring1_y1 $ring1_y2
    set pair_track_y1 $track_y1

    # LOAD ROW
    # d3 gate bar below, vdd bar on top, v3 and d3 drains on one track
    set well1_y1 [expr {$ring1_y2 + 1.0}]
    set ring3_y1 [expr {$well1_y1 + 0.25}]
    lassign [dict get $load diffusion] dx1 dy1 dx2 dy2
    set pad_depth [expr {$dy1 - [lindex [dict get $load pads] 0] + 0.27}]
    set y [expr {$ring3_y1 + 0.53 + 0.5 + $pad_depth}]
    set placed [stage3_row $load_row $xc $y $gap]
    lassign $placed dummy_a mp_a mp_b mp_c mp_d dummy_b
    set top [expr {$y + $dy2 - $dy1}]
    foreach piece [list $mp_a $mp_b $mp_c $mp_d] {
        stage3_extend [stage3_strips $piece even] $top [expr {$top + 0.95}]
    }
    layout_rect metal1 $vdd_x2 [expr {$top + 0.45}] \
        [expr {[lindex [dict get $dummy_b strips] end] + 0.115}] [expr {$top + 0.95}]
    foreach dummy [list $dummy_a $dummy_b] {
        stage3_dummy_join $dummy [expr {$top + 0.45}]
    }
    lassign [stage3_gate_bar [list $mp_a $mp_b $mp_c $mp_d] bottom \
        [expr {$d3_left - 0.4}] [expr {$d3_right + 0.4}]] x1 bar_y1 x2 bar_y2
    set bar_middle [expr {($bar_y1 + $bar_y2) / 2.0}]
    set track_y1 [expr {$y + ($dy2 - $dy1) / 2.0 - 0.6}]
    set track_y2 [expr {$track_y1 + 1.2}]
    stage3_track [stage3_strips $mp_a odd] $track_y1 $track_y2
    stage3_track [concat [stage3_strips $mp_b odd] [stage3_strips $mp_c odd]] $track_y1 $track_y2
    stage3_track [stage3_strips $mp_d odd] $track_y1 $track_y2
    foreach x [list [stage3_centre $mp_a] [stage3_centre $mp_d]] {
        layout_rect metal2 [expr {$x - 0.2}] $bar_middle [expr {$x + 0.2}] $track_y1
        stage3_via1_at $x $bar_middle
    }
    foreach x [list $d3_left $d3_right] {
        layout_rect metal2 [expr {$x - 0.2}] $pair_track_y1 [expr {$x + 0.2}] $bar_middle
        stage3_via1_at $x $bar_middle
    }
    foreach x [list [expr {$xc - 1.5}] [expr {$xc + 1.5}]] {
        layout_rect metal2 [expr {$x - 0.2}] $pair_track_y1 [expr {$x + 0.2}] $track_y2
    }
    set ring3_y2 [expr {$top + 0.95 + 0.5 + 0.53}]
    set well1_y2 [expr {$ring3_y2 + 0.25}]
    stage3_ring $ring_x1 $ring3_y1 $ring_x2 $ring3_y2 n
    stage3_ring_strap $ring_mid1 $ring3_y1 $ring3_y2
    layout_rect nwell [expr {$ring_x1 - 0.25}] $well1_y1 [expr {$ring_x2 + 0.25}] $well1_y2

    # RAILS AND SIDE LINES
    set block_top [expr {$well1_y2 + 2.5}]
    layout_rect metal1 $vdd_x1 $well2_y1 $vdd_x2 $block_top
    layout_rect metal1 $vss_x1 $tail_ring_y1 $vss_x2 $block_top
    layout_rect metal1 [expr {$v2_x - 0.2}] [expr {$v2_y1 - 0.1}] [expr {$v2_x + 0.2}] $block_top
    layout_rect metal1 [expr {$pbf_x - 0.2}] [expr {$pbf_y - 0.2}] [expr {$pbf_x + 0.2}] $block_top
    layout_rect metal1 [expr {$nb_x - 0.2}] $nb_bottom [expr {$nb_x + 0.2}] $block_top
    layout_rect metal1 [expr {$v2r_x - 0.2}] [expr {$v2r_y1 - 0.1}] [expr {$v2r_x + 0.2}] $block_top
    layout_rect metal2 [expr {$xc - 0.2}] $track_y1 [expr {$xc + 0.2}] $block_top

    # PINS
    stage3_pin v2 $v2_x 1.5 $block_top metal1
    stage3_pin pbf $pbf_x 1.5 $block_top metal1
    stage3_pin nb $nb_x 1.5 $block_top metal1
    stage3_pin vdd [expr {($vdd_x1 + $vdd_x2) / 2.0}] 3.0 $block_top metal1
    stage3_pin v3 $xc 1.5 $block_top metal2
    stage3_pin vss [expr {($vss_x1 + $vss_x2) / 2.0}] 3.0 $block_top metal1
    stage3_pin v2r $v2r_x 1.5 $block_top metal1

    # FINISH
    # lower-left corner to the origin, ports numbered as in the subcircuit
    select top cell
    select area
    move to 0 0
    select clear
    set index 1
    foreach name {vdd vss v2 v2r v3 pbf nb} {
        findlabel $name
        port index $index
        incr index
    }
    save eo_stage3
}

proc output_device {cell type params} {
    layout_clear $cell
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    save $cell
}

proc output_place {cell x y {orient ""}} {
    box 0 0 0 0
    set at [list child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
    if {$orient eq ""} {
        getcell $cell {*}$at
    } else {
        getcell $cell $orient {*}$at
    }
}

# p+ tap ring with li and metal1 on top, given by its inner edge
proc output_ring {x1 y1 x2 y2 width} {
    set bands [list \
        [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1] \
        [list [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]] \
        [list [expr {$x1 - $width}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + $width}] $y2]]
    foreach layer {psd li m1} {
        foreach band $bands {
            layout_rect $layer {*}$band
        }
    }
    set inset [expr {($width - 0.17) / 2.0}]
    foreach layer {psc viali} {
        foreach band $bands {
            lassign $band bx1 by1 bx2 by2
            layout_rect $layer [expr {$bx1 + $inset}] [expr {$by1 + $inset}] \
                [expr {$bx2 - $inset}] [expr {$by2 - $inset}]
        }
    }
}

# via1 on a 0.23 um source or drain column, with the metal1 widened to hold it
proc output_column_via {x y1 y2} {
    layout_rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.06}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.06}]
    layout_rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc output_ry {y sign rel} {
    return [expr {$y + $sign * $rel}]
}

# metal1 to metal3 stack under a pin, labelled on metal3
proc output_pin {name index x1 y1 x2 y2 {bottom m1}} {
    if {$bottom eq "m1"} {
        layout_rect m1 $x1 $y1 $x2 $y2
        layout_rect via1 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
    if {$bottom ne "m3"} {
        layout_rect m2 $x1 $y1 $x2 $y2
        layout_rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
    layout_rect m3 $x1 $y1 $x2 $y2
    layout_box $x1 $y1 $x2 $y2
    label $name c metal3
    port make $index
}

proc draw_eo_output {} {
    # DEVICE SIZES
    set cg_size    {w 5 l 0.15 nf 60}           ;# XMcg
    set sink_size  {w 4 l 0.6 nf 35}            ;# XMsink, four pieces of 35 fingers
    set rep_size   {w 4 l 0.6 nf 1}             ;# XMrep, two pieces of one finger
    set dummy_size {w 4 l 0.6 nf 2}
    set unit_size  {w 1.41 l 42.21}             ;# every res_high_po_1p41 unit

    set savesnap [snap]
    snap internal

    # DEVICE CELLS
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set rhigh sky130_fd_pr__res_high_po_1p41
    output_device eo_output_cg $nfet [dict merge $cg_size {guard 0}]
    foreach {cell size} [list sink $sink_size rep $rep_size dummy $dummy_size] {
        output_device eo_output_$cell $nfet [dict merge $size {guard 0 topc 1 botc 0}]
    }
    output_device eo_output_unit $rhigh [dict merge $unit_size {guard 0}]

    # GENERATOR GEOMETRY
    # Offsets from each cell's origin, as the kit's generator draws them.
    # With botc 0 the L = 0.6 um cells sit 0.155 um low on their origin.
    set sink_pitch 0.89            ;# gate pitch, also column pitch
    set sink_col_hw 0.115
    set sink_diff_lo -2.155
    set sink_pad_lo 2.005
    set sink_pad_hi 2.235
    set sink_pad_hw 0.28
    set sink_end 0.59              ;# diffusion beyond the outer gate centre
    set cg_pitch 0.48
    set cg_col_hw 0.115
    set cg_pad_lo 2.66
    set res_pitch 1.89
    set res_pad_lo 21.05
    set res_pad_hi 23.155
    set res_pad_hw 0.655
    set ring_width 0.6

    # FLOORPLAN
    set res_x0 1.2
    set res_y 24.4
    set res_roles [concat dummy sh1 sh2 dummy [lrepeat 17 deg] rep1 deg rep2 [lrepeat 17 deg] dummy]
    set centre [expr {$res_x0 + 22 * $res_pitch}]
    set row2 [expr {$res_y + 27.965}]
    set row1 [expr {$row2 - 2 * $sink_diff_lo + 1.2}]
    set mid [expr {($row1 + $row2) / 2.0}]
    set cg_y [expr {$row1 + 9.02}]
    set pin_lo [expr {$cg_y + 4.5}]
    set pin_hi [expr {$pin_lo + 2.0}]
    set right 82.0

    # sink rows by gate slot, one empty slot at every diffusion break
    set nf [dict get $sink_size nf]
    set rep_slot [expr {$nf + 4}]
    set last_slot [expr {2 * $nf + 8}]
    set pieces [list dummy 0 2 sink 3 $nf rep $rep_slot 1 \
        sink [expr {$rep_slot + 2}] $nf dummy [expr {$last_slot - 1}] 2]
    set slot0 [expr {$centre - $rep_slot * $sink_pitch}]

    layout_clear eo_output

    # RESISTOR ARRAY
    set idx 0
    foreach role $res_roles {
        set x [expr {$res_x0 + $idx * $res_pitch}]
        output_place eo_output_unit $x $res_y
        lappend res_at($role) $x
        incr idx
    }
    set top_lo [expr {$res_y + $res_pad_lo}]
    set top_hi [expr {$res_y + $res_pad_hi}]
    set bot_lo [expr {$res_y - $res_pad_hi}]
    set bot_hi [expr {$res_y - $res_pad_lo}]
    set first [expr {$res_x0 - $res_pad_hw}]
    set last_deg [lindex $res_at(deg) end]

    # vss and sdeg buses over the unit ends
    layout_rect m2 $first [expr {$bot_lo + 0.05}] [expr {$right - 0.2}] [expr {$bot_hi - 0.05}]
    layout_rect m3 0 0 $right [expr {$bot_hi - 0.05}]
    layout_rect m2 [expr {[lindex $res_at(deg) 0] - $res_pad_hw}] [expr {$top_lo + 0.05}] \
        [expr {$last_deg + $res_pad_hw}] [expr {$top_hi - 0.05}]
    foreach x $res_at(deg) {
        layout_rect via1 [expr {$x - 0.5}] [expr {$top_lo + 0.15}] [expr {$x + 0.5}] [expr {$top_hi - 0.15}]
    }
    foreach x [concat $res_at(deg) $res_at(dummy)] {
        layout_rect via1 [expr {$x - 0.5}] [expr {$bot_lo + 0.15}] [expr {$x + 0.5}] [expr {$bot_hi - 0.15}]
    }
    for {set i 0} {$i < [llength $res_roles] - 1} {incr i} {
        set x [expr {$res_x0 + ($i + 0.5) * $res_pitch}]
        layout_rect via2 [expr {$x - 0.15}] [expr {$bot_lo + 0.2}] [expr {$x + 0.15}] [expr {$bot_hi - 0.2}]
    }
    layout_rect via2 [expr {$right - 2.8}] [expr {$bot_lo + 0.2}] [expr {$right - 0.4}] [expr {$bot_hi - 0.2}]

    # dummy units shorted end to end
    foreach x $res_at(dummy) {
        layout_rect m1 [expr {$x - $res_pad_hw}] $bot_lo [expr {$x + $res_pad_hw}] $top_hi
    }

    # drain shift pair joined at the bottom
    set sh1 [lindex $res_at(sh1) 0]
    set sh2 [lindex $res_at(sh2) 0]
    layout_rect m1 $sh1 $bot_lo $sh2 $bot_hi

    # replica source pair joined below the array
    set rep1 [lindex $res_at(rep1) 0]
    set rep2 [lindex $res_at(rep2) 0]
    set jump_lo [expr {$res_y - 23.75}]
    set jump_hi [expr {$res_y - 23.45}]
    foreach x [list $rep1 $rep2] {
        layout_rect m1 [expr {$x - 0.2}] $jump_lo [expr {$x + 0.2}] [expr {$bot_lo + 0.3}]
    }
    layout_rect m1 [expr {$rep1 - 0.2}] $jump_lo [expr {$rep2 + 0.2}] $jump_hi

    # SINK AND REPLICA ROWS
    # Row 1 has its gate contacts on top, row 2 is flipped so the two replica
    # fingers face each other across the middle channel.
    foreach row {1 2} y [list $row1 $row2] orient [list "" v] sign {1 -1} {
        foreach {kind slot fingers} $pieces {
            set gate0 [expr {$slot0 + $slot * $sink_pitch}]
            set x [expr {$gate0 + ($fingers - 1) * $sink_pitch / 2.0}]
            output_place eo_output_$kind $x $y $orient
            set cols {}
            for {set j 0} {$j <= $fingers} {incr j} {
                lappend cols [expr {$x + ($j - $fingers / 2.0) * $sink_pitch}]
            }
            set gate1 [expr {$gate0 + ($fingers - 1) * $sink_pitch}]
            lappend piece($row) [list $kind $x $cols $gate0 $gate1]
        }
    }

    # sources, drains and gates of each row
    set left_nrep 2.6
    set left_nrepd 4.35
    set left_nsink 5.3
    set right_nsink 79.7
    set line_w 0.4
    foreach row {1 2} y [list $row1 $row2] sign {1 -1} {
        set drain_lo [output_ry $y $sign 0.045]
        set drain_hi [output_ry $y $sign 1.645]
        set source_lo [output_ry $y $sign -1.955]
        set source_hi [output_ry $y $sign -0.355]
        set near_lo [output_ry $y $sign 2.05]
        set near_hi [output_ry $y $sign 2.37]
        set far_lo [output_ry $y $sign 2.645]
        set far_hi [output_ry $y $sign 2.965]
        foreach item $piece($row) {
            lassign $item kind x cols gate0 gate1
            set cl [lindex $cols 0]
            set cr [lindex $cols end]
            switch $kind {
                sink {
                    layout_rect m2 [expr {$cl - 0.2}] $drain_lo [expr {$cr + 0.2}] $drain_hi
                    layout_rect m2 [expr {$cl - 0.2}] $source_lo [expr {$cr + 0.2}] $source_hi
                    set j 0
                    foreach c $cols {
                        if {$j % 2 == 0} {
                            output_column_via $c [output_ry $drain_lo $sign 0.1] [output_ry $drain_hi $sign -0.1]
                        } else {
                            output_column_via $c [output_ry $source_lo $sign 0.1] [output_ry $source_hi $sign -0.1]
                        }
                        incr j
                    }
                    layout_rect m1 [expr {$gate0 - $sink_pad_hw}] [output_ry $y $sign $sink_pad_lo] \
                        [expr {$gate1 + $sink_pad_hw}] $far_hi
                    for {set g $gate0} {$g <= $gate1 + 0.01} {set g [expr {$g + $sink_pitch}]} {
                        layout_rect via1 [expr {$g - 0.13}] [output_ry $far_lo $sign 0.03] \
                            [expr {$g + 0.13}] [output_ry $far_hi $sign -0.03]
                    }
                }
                rep {
                    layout_rect m1 [expr {$x - $sink_pad_hw}] [output_ry $y $sign $sink_pad_lo] \
                        [expr {$x + $sink_pad_hw}] $near_hi
                    layout_rect via1 [expr {$x - 0.13}] [output_ry $near_lo $sign 0.03] \
                        [expr {$x + 0.13}] [output_ry $near_hi $sign -0.03]
                }
                dummy {
                    set block_lo [output_ry $y $sign 1.645]
                    set block_hi [output_ry $y $sign 2.45]
                    layout_rect m1 [expr {$cl - $sink_col_hw}] $block_lo [expr {$cr + $sink_col_hw}] $block_hi
                    if {$cl < $centre} {
                        layout_rect m1 [expr {$cl - $sink_end - 0.7}] $block_lo $cl $block_hi
                    } else {
                        layout_rect m1 $cr $block_lo [expr {$cr + $sink_end + 0.7}] $block_hi
                    }
                }
            }
        }

        # gate lines out to the margins
        layout_rect m2 $left_nrep $near_lo [expr {$centre + 0.15}] $near_hi
        layout_rect via1 [expr {$left_nrep + 0.07}] [output_ry $near_lo $sign 0.03] \
            [expr {$left_nrep + 0.33}] [output_ry $near_hi $sign -0.03]
        if {$row == 1} {
            layout_rect m2 $left_nsink $far_lo [expr {$right_nsink + $line_w}] $far_hi
        } else {
            layout_rect m2 $left_nsink $far_lo [expr {$centre - 1.5}] $far_hi
            layout_rect m2 [expr {$centre + 1.5}] $far_lo [expr {$right_nsink + $line_w}] $far_hi
        }
        foreach lx [list $left_nsink $right_nsink] {
            layout_rect via1 [expr {$lx + 0.07}] [output_ry $far_lo $sign 0.03] \
                [expr {$lx + 0.33}] [output_ry $far_hi $sign -0.03]
        }
        set far($row) [list $far_lo $far_hi]
    }

    # SINK RING
    set ring_x1 [expr {$slot0 - $sink_end - $ring_width}]
    set ring_x2 [expr {$slot0 + $last_slot * $sink_pitch + $sink_end + $ring_width}]
    set ring_y1 [expr {$row2 - 3.265}]
    set ring_y2 [expr {$row1 + 3.265}]
    output_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width

    # MARGIN LINES
    set sh_pad [expr {$res_y + 22.0}]
    layout_rect m1 $left_nrep $sh_pad [expr {$left_nrep + $line_w}] $pin_hi
    layout_rect m1 $left_nrepd $sh_pad [expr {$left_nrepd + $line_w}] [expr {$mid + 0.16}]
    set far_bottom [tcl::mathfunc::min {*}$far(2)]
    set far_top [tcl::mathfunc::max {*}$far(1)]
    layout_rect m1 $left_nsink $far_bottom [expr {$left_nsink + $line_w}] $pin_hi
    layout_rect m1 $right_nsink $far_bottom [expr {$right_nsink + $line_w}] $far_top

    # REPLICA WIRING
    # The replica drains and sources meet in the middle channel, nrepd leaves
    # to the left and nreps drops through row 2 to the first replica unit.
    set rep_cols [lindex [lsearch -index 0 -inline $piece(1) rep] 2]
    lassign $rep_cols rep_drain rep_source
    foreach c $rep_cols {
        layout_rect m1 [expr {$c - 0.15}] [expr {$row2 - $sink_diff_lo - 0.15}] \
            [expr {$c + 0.15}] [expr {$row1 + $sink_diff_lo + 0.15}]
        layout_rect via1 [expr {$c - 0.13}] [expr {$mid - 0.13}] [expr {$c + 0.13}] [expr {$mid + 0.13}]
    }
    layout_rect m2 $left_nrepd [expr {$mid - 0.16}] [expr {$rep_drain + 0.13}] [expr {$mid + 0.16}]
    layout_rect via1 [expr {$left_nrepd + 0.07}] [expr {$mid - 0.13}] \
        [expr {$left_nrepd + 0.33}] [expr {$mid + 0.13}]
    set jog_lo [expr {$res_y + 23.5}]
    set jog_hi [expr {$res_y + 23.8}]
    layout_rect m2 [expr {$rep_source - 0.13}] [expr {$jog_lo - 0.1}] [expr {$rep_source + 0.3}] [expr {$mid + 0.16}]
    layout_rect m1 [expr {$rep1 - 0.2}] $jog_lo [expr {$rep_source + 0.4}] $jog_hi
    layout_rect m1 [expr {$rep1 - 0.2}] [expr {$top_hi - 0.3}] [expr {$rep1 + 0.2}] $jog_hi
    layout_rect via1 [expr {$rep_source - 0.05}] [expr {$jog_lo + 0.02}] \
        [expr {$rep_source + 0.21}] [expr {$jog_hi - 0.02}]

    # second replica unit to vss at the ring
    layout_rect m1 [expr {$rep2 - 0.3}] [expr {$top_hi - 0.3}] [expr {$rep2 + 0.3}] \
        [expr {$ring_y1 - $ring_width + 0.3}]

    # COMMON GATE
    output_place eo_output_cg $centre $cg_y
    set cg_nf [dict get $cg_size nf]
    set cg_half [expr {$cg_nf / 2.0 * $cg_pitch}]
    set loop [expr {$cg_half + $cg_col_hw + 0.25}]
    layout_rect m2 [expr {$centre - $cg_half - 0.2}] [expr {$cg_y + 0.2}] \
        [expr {$centre + $cg_half + 0.2}] [expr {$cg_y + 2.3}]
    layout_rect m2 [expr {$centre - $cg_half - 0.2}] [expr {$cg_y - 2.3}] \
        [expr {$centre + $cg_half + 0.2}] [expr {$cg_y - 0.2}]
    for {set j 0} {$j <= $cg_nf} {incr j} {
        set c [expr {$centre + ($j - $cg_nf / 2.0) * $cg_pitch}]
        if {$j % 2 == 0} {
            output_column_via $c [expr {$cg_y + 0.3}] [expr {$cg_y + 2.2}]
        } else {
            output_column_via $c [expr {$cg_y - 2.2}] [expr {$cg_y - 0.3}]
        }
    }

    # gate contacts alternate between top and bottom, so both straps are tied at the ends
    set strap_hi [expr {$cg_pad_lo + 0.34}]
    layout_rect m1 [expr {$centre - $loop - 0.3}] [expr {$cg_y + $cg_pad_lo}] \
        [expr {$centre + $loop + 0.3}] [expr {$cg_y + $strap_hi}]
    layout_rect m1 [expr {$centre - $loop - 0.3}] [expr {$cg_y - $strap_hi}] \
        [expr {$centre + $loop + 0.3}] [expr {$cg_y - $cg_pad_lo}]
    foreach side {-1 1} {
        set lx [expr {$centre + $side * ($loop + 0.15)}]
        layout_rect m1 [expr {$lx - 0.15}] [expr {$cg_y - $strap_hi}] [expr {$lx + 0.15}] [expr {$cg_y + $strap_hi}]
    }

    # CG RING
    set cg_ring [expr {$loop + 0.3 + 0.5}]
    output_ring [expr {$centre - $cg_ring}] [expr {$cg_y - 3.4}] \
        [expr {$centre + $cg_ring}] [expr {$cg_y + 3.4}] $ring_width
    foreach dx {-12.5 12.5} {
        layout_rect m1 [expr {$centre + $dx - 0.5}] [expr {$ring_y2 + 0.2}] \
            [expr {$centre + $dx + 0.5}] [expr {$cg_y - 3.4 - 0.2}]
    }

    # VG, SDEG AND OUT STRAPS
    set half 1.5
    set sink_centre [expr {$slot0 + (3 + ($nf - 1) / 2.0) * $sink_pitch - $centre}]
    set bar_lo [expr {$row1 + 3.0}]
    set bar_hi [expr {$row1 + 6.5}]
    foreach dx {-11.25 -3.75 3.75 11.25} net {sdeg vg sdeg vg} {
        foreach side {1 -1} {
            set x [expr {$centre + $side * ($sink_centre + $dx)}]
            if {$net eq "sdeg"} {
                layout_rect m3 [expr {$x - $half}] [expr {$top_lo + 0.05}] [expr {$x + $half}] [expr {$row1 - 0.355}]
                layout_rect via2 [expr {$x - $half + 0.1}] [expr {$top_lo + 0.15}] \
                    [expr {$x + $half - 0.1}] [expr {$top_hi - 0.15}]
                foreach y [list $row1 $row2] sign {1 -1} {
                    layout_rect via2 [expr {$x - $half + 0.1}] [output_ry $y $sign -1.855] \
                        [expr {$x + $half - 0.1}] [output_ry $y $sign -0.455]
                }
            } else {
                layout_rect m3 [expr {$x - $half}] [expr {$row2 - 1.645}] [expr {$x + $half}] $bar_hi
                foreach y [list $row1 $row2] sign {1 -1} {
                    layout_rect via2 [expr {$x - $half + 0.1}] [output_ry $y $sign 0.145] \
                        [expr {$x + $half - 0.1}] [output_ry $y $sign 1.545]
                }
                lappend vg_x $x
            }
        }
    }
    set vg_pin_x [tcl::mathfunc::max {*}$vg_x]
    set vg_left [tcl::mathfunc::min {*}$vg_x]
    layout_rect m3 [expr {$vg_left - $half}] $bar_lo [expr {$vg_pin_x + $half}] $bar_hi
    layout_rect m3 [expr {$vg_pin_x - $half}] $bar_lo [expr {$vg_pin_x + $half}] $pin_hi

    set cg_strap 1.75
    foreach dx {-11.5 -5.75 0 5.75 11.5} net {vg out vg out vg} {
        set x [expr {$centre + $dx}]
        if {$net eq "vg"} {
            layout_rect m3 [expr {$x - $cg_strap}] $bar_lo [expr {$x + $cg_strap}] [expr {$cg_y - 0.2}]
            layout_rect via2 [expr {$x - $cg_strap + 0.1}] [expr {$cg_y - 2.2}] \
                [expr {$x + $cg_strap - 0.1}] [expr {$cg_y - 0.3}]
        } else {
            layout_rect m3 [expr {$x - $cg_strap}] [expr {$cg_y + 0.2}] [expr {$x + $cg_strap}] $pin_hi
            layout_rect via2 [expr {$x - $cg_strap + 0.1}] [expr {$cg_y + 0.3}] \
                [expr {$x + $cg_strap - 0.1}] [expr {$cg_y + 2.2}]
        }
    }

    # VSS STRAP
    layout_rect m3 [expr {$right - 3.5}] 0 $right $pin_hi
    set stack_x1 [expr {$ring_x2 + 0.07}]
    set stack_x2 [expr {$ring_x2 + $ring_width - 0.07}]
    layout_rect m2 $ring_x2 [expr {$row2 - 1.5}] [expr {$ring_x2 + $ring_width}] [expr {$row1 + 1.5}]
    layout_rect via1 $stack_x1 [expr {$row2 - 1.4}] $stack_x2 [expr {$row1 + 1.4}]
    layout_rect via2 $stack_x1 [expr {$row2 - 1.4}] $stack_x2 [expr {$row1 + 1.4}]

    # GATE ROUTE
    set gate_x [expr {$centre - 19.0}]
    set gate_lo [expr {$cg_y + $cg_pad_lo}]
    set gate_hi [expr {$cg_y + $strap_hi}]
    layout_rect via1 [expr {$centre - $loop - 0.26}] [expr {$gate_lo + 0.04}] \
        [expr {$centre - $loop}] [expr {$gate_hi - 0.04}]
    layout_rect m2 [expr {$gate_x - 0.3}] $gate_lo [expr {$centre - $loop + 0.03}] $gate_hi
    layout_rect m2 [expr {$gate_x - 0.3}] $gate_lo [expr {$gate_x + 0.3}] $pin_hi

    # PINS
    layout_rect m1 $left_nsink $pin_lo 8.2 $pin_hi
    output_pin out 1 [expr {$centre - 7.5}] $pin_lo [expr {$centre + 7.5}] $pin_hi m3
    output_pin vg 2 [expr {$vg_pin_x - $half}] $pin_lo [expr {$vg_pin_x + $half}] $pin_hi m3
    output_pin gate 3 [expr {$gate_x - 0.8}] $pin_lo [expr {$gate_x + 0.8}] $pin_hi m2
    output_pin nsink 4 6.6 $pin_lo 8.2 $pin_hi
    output_pin nrep 5 2.0 $pin_lo 3.6 $pin_hi
    output_pin vss 6 [expr {$right - 3.5}] $pin_lo $right $pin_hi m3

    snap $savesnap
    save eo_output
}

# CORE ASSEMBLY
# The four blocks stand in a row with their pins along their top edges.
# Each net runs on its own metal4 track above the row, and each pin rises
# to its track on a metal3 stub with a via3 at the crossing.

proc core_bbox {cell} {
    load $cell
    select top cell
    return [box values]
}

proc core_pin {cell name} {
    load $cell
    box 0 0 0 0
    findlabel $name
    set rect [box values]
    if {$rect eq {0 0 0 0}} {
        error "core: $cell has no pin $name"
    }
    return $rect
}

proc draw_eo_core {} {
    units microns
    set blocks {eo_stage1 eo_stage2 eo_stage3 eo_output}
    set gap 10

    # NETS
    # Each net lists its blocks and the pin name there, and whether it is
    # a port of eo_core. vdd and vss get wider tracks.
    set nets {
        vss   1 {eo_stage1 vss eo_stage2 vss eo_stage3 vss eo_output vss}
        vdd   1 {eo_stage1 vdd eo_stage2 vdd eo_stage3 vdd}
        vgs   1 {eo_stage1 vg}
        vref  1 {eo_stage1 vref}
        pb    1 {eo_stage1 pb eo_stage2 pb}
        v1    0 {eo_stage1 v1 eo_stage2 v1}
        v1r   0 {eo_stage1 v1r eo_stage2 v1r}
        v2    0 {eo_stage2 v2 eo_stage3 v2}
        v2r   0 {eo_stage2 v2r eo_stage3 v2r}
        v3    0 {eo_stage2 v3 eo_stage3 v3 eo_output gate}
        pbf   1 {eo_stage3 pbf}
        nb    1 {eo_stage3 nb}
        vg    1 {eo_output vg}
        out   1 {eo_output out}
        nsink 1 {eo_output nsink}
        nrep  1 {eo_output nrep}
    }

    # PLACEMENT
    # Tops are aligned, so that every pin is the same short stub below the
    # tracks.
    set top 0
    foreach block $blocks {
        set bbox($block) [core_bbox $block]
        set top [expr {max($top, [lindex $bbox($block) 3] - [lindex $bbox($block) 1])}]
    }
    set x 0
    foreach block $blocks {
        lassign $bbox($block) x1 y1 x2 y2
        set origin($block) [list [expr {$x - $x1}] [expr {$top - $y2}]]
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    load eo_core
    foreach block $blocks {
        lassign $origin($block) ox oy
        box ${ox}um ${oy}um ${ox}um ${oy}um
        getcell $block
    }

    # TRACKS AND STUBS
    set y [expr {$top + 6}]
    foreach {net port pins} $nets {
        set width [expr {$net in {vdd vss} ? 3.0 : 1.2}]
        set y1 $y
        set y2 [expr {$y + $width}]
        set xs {}
        foreach {block pin} $pins {
            lassign [core_pin $block $pin] px1 py1 px2 py2
            lassign $origin($block) ox oy
            set px1 [expr {$px1 + $ox}]
            set px2 [expr {$px2 + $ox}]
            set py2 [expr {$py2 + $oy}]
            load eo_core
            box ${px1}um ${py2}um ${px2}um ${y2}um
            paint metal3
            box ${px1}um ${y1}um ${px2}um ${y2}um
            paint via3
            lappend xs $px1 $px2
        }
        load eo_core
        set xmin [expr {[tcl::mathfunc::min {*}$xs] - 1}]
        set xmax [expr {[tcl::mathfunc::max {*}$xs] + 1}]
        box ${xmin}um ${y1}um ${xmax}um ${y2}um
        paint metal4
        box ${xmin}um ${y1}um [expr {$xmin + 1}]um ${y2}um
        label $net c metal4
        if {$port} {
            port make
        }
        set y [expr {$y2 + 1.5}]
    }

    # PORT ORDER
    set index 1
    foreach name {vdd vss vg vgs vref out pb pbf nb nsink nrep} {
        findlabel $name
        port index $index
        incr index
    }
    save eo_core
}

# BUILD
# Run by make layout in build/layout. The last line tells make that every
# cell was drawn and saved.
if {[catch {
    draw_eo_stage1
    draw_eo_stage2
    draw_eo_stage3
    draw_eo_output
    draw_eo_core
    load eo_core
    gds write eo_core.gds
} message]} {
    puts "layout: failed: $message"
    quit -noprompt
}
puts "layout: done"
quit -noprompt
