namespace eval draw {
    variable stubs {}
    variable used
    array set used {}
}

proc draw::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc draw::square {layer x y half {halfy ""}} {
    if {$halfy eq ""} {set halfy $half}
    rect $layer [expr {$x - $half}] [expr {$y - $halfy}] [expr {$x + $half}] [expr {$y + $halfy}]
}

# via stacks, sized for the kit's enclosure rules
proc draw::via1 {x y {padx 0.16} {pady 0.16}} {
    square m1 $x $y $padx $pady
    square m2 $x $y $padx $pady
    square via1 $x $y 0.13
}

proc draw::via2 {x y} {
    square m2 $x $y 0.185
    square m3 $x $y 0.17
    square via2 $x $y 0.14
}

proc draw::via3 {x y} {
    square m3 $x $y 0.17 0.19
    square m4 $x $y 0.23 0.2
    square via3 $x $y 0.16
}

proc draw::via4 {x y} {
    square m4 $x $y 0.65
    square m5 $x $y 0.8
    square via4 $x $y 0.59
}

# a generated device cell, read back from its saved file for its geometry
proc draw::generate {model args} {
    variable serial
    if {![info exists serial]} {set serial 0}
    # a second call with the same sizes can leave the generated cell in edit, so return
    # to the cell of the first call
    variable top
    if {![info exists top]} {set top [cellname list self]}
    set keep $top
    set instance gen[incr serial]
    load scratch$serial -silent
    box 0 0 0 0
    magic::gencell sky130::$model $instance {*}$args
    set cell [instance list celldef $instance]
    writeall force $cell
    load $keep -silent
    set geometry [dict create cell $cell]
    set layer ""
    set handle [open [file join [pwd] $cell.mag]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend geometry $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        } elseif {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict set geometry fixed [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $handle
    set all {}
    dict for {key rects} $geometry {
        if {$key in {cell fixed checkpaint}} continue
        lappend all {*}$rects
    }
    dict set geometry extent [bounds $all]
    return $geometry
}

proc draw::bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# place a generated cell with its extent starting at x, y, and return the shift of its origin
proc draw::place {geometry x y} {
    lassign [dict get $geometry fixed] fx fy
    lassign [dict get $geometry extent] ex ey
    set ox [expr {$x - $ex}]
    set oy [expr {$y - $ey}]
    box [um [expr {$ox + $fx}]] [um [expr {$oy + $fy}]] [um [expr {$ox + $fx}]] [um [expr {$oy + $fy}]]
    getcell [dict get $geometry cell]
    return [list $ox $oy]
}

# a metal3 stub from y toward the channel at x, on the given net
proc draw::stub {net x y} {
    variable stubs
    lappend stubs [list $net $x $y]
}

# a terminal, its via1 points joined by a metal2 bar for each level, carried to the slot x,
# where via2 stacks feed one metal3 stub
proc draw::terminal {net slot points {half 0.16}} {
    set levels [dict create]
    foreach point $points {
        lassign $point x y
        dict lappend levels $y $x
    }
    set far ""
    dict for {y xs} $levels {
        set lo [expr {min($slot, [tcl::mathfunc::min {*}$xs]) - 0.13}]
        set hi [expr {max($slot, [tcl::mathfunc::max {*}$xs]) + 0.13}]
        rect m2 $lo [expr {$y - $half}] $hi [expr {$y + $half}]
        via2 $slot $y
        lappend far $y
    }
    stub $net $slot $far
}

# a net's metal4 track from its stubs' x positions, at least 1 um long, or to the reach
# given for it
namespace eval draw {
    variable reach
    array set reach {}
}

proc draw::track_extent {net xs} {
    variable reach
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set hi [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $lo + 1.0)}]
    if {[info exists reach($net)]} {set hi [expr {max($hi, $reach($net))}]}
    return [list $lo $hi]
}

# two tracks on one line closer than 0.4 um
proc draw::tracks_clash {lo hi a b} {
    return [expr {$lo < $b + 0.4 && $hi > $a - 0.4}]
}

# tracks for the channel. The fixed lines come first, from the top, each a list of nets;
# then each net in the given order takes the highest further track that it shares with no
# overlapping net, so that resized rows need no hand packing. apart pairs each net with
# nets that must not run along it on a neighbouring track
proc draw::pack_tracks {fixed order count {apart {}}} {
    variable stubs
    foreach {net others} $apart {
        foreach other $others {
            lappend keepOff($net) $other
            lappend keepOff($other) $net
        }
    }
    foreach item $stubs {
        lassign $item net x
        lappend spans($net) $x
    }
    set tracks [lrepeat $count {}]
    set taken [lrepeat $count {}]
    set index 0
    foreach line $fixed {
        foreach net $line {
            if {![info exists spans($net)]} {error "net $net has no stub"}
        }
        lset tracks $index $line
        lset taken $index {{-1e9 1e9}}
        foreach net $line {set where($net) [list $index -1e9 1e9]}
        incr index
    }
    foreach net $order {
        if {![info exists spans($net)]} {error "net $net has no stub"}
        lassign [track_extent $net $spans($net)] lo hi
        set placed 0
        for {set k 0} {$k < $count && !$placed} {incr k} {
            set free 1
            foreach span [lindex $taken $k] {
                if {[tracks_clash $lo $hi {*}$span]} {set free 0}
            }
            if {[info exists keepOff($net)]} {
                foreach other $keepOff($net) {
                    if {![info exists where($other)]} continue
                    lassign $where($other) track a b
                    if {abs($track - $k) == 1 && $lo < $b && $hi > $a} {set free 0}
                }
            }
            if {$free} {
                set where($net) [list $k $lo $hi]
                lset taken $k [concat [lindex $taken $k] [list [list $lo $hi]]]
                lset tracks $k [concat [lindex $tracks $k] [list $net]]
                set placed 1
            }
        }
        if {!$placed} {error "net $net finds no free track among $count"}
    }
    return $tracks
}

# the x span of a net's stubs
proc draw::net_span {net} {
    variable stubs
    set xs {}
    foreach item $stubs {
        if {[lindex $item 0] eq $net} {lappend xs [lindex $item 1]}
    }
    return [track_extent $net $xs]
}

# metal3 stubs and metal4 tracks of the channel, tracks listing from the top down the nets
# of each track. Nets that share a track must not overlap along it
proc draw::channel {top tracks {pitch 0.8}} {
    variable stubs
    set index 0
    foreach group $tracks {
        foreach net $group {
            set trackY($net) [expr {$top - 0.4 - $index * $pitch}]
        }
        incr index
    }
    foreach item $stubs {
        lassign $item net x ys
        if {![info exists trackY($net)]} {error "net $net has no channel track"}
        set y $trackY($net)
        lappend spans($net) $x
        set ys [concat $ys $y]
        rect m3 [expr {$x - 0.17}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.17}] [tcl::mathfunc::max {*}$ys]
        via3 $x $y
    }
    set result {}
    foreach group $tracks {
        set taken {}
        foreach net $group {
            if {![info exists spans($net)]} {error "track $net has no stub"}
            set y $trackY($net)
            lassign [track_extent $net $spans($net)] lo hi
            foreach span $taken {
                lassign $span other a b
                if {[tracks_clash $lo $hi $a $b]} {error "nets $net and $other overlap on one track"}
            }
            lappend taken [list $net $lo $hi]
            rect m4 $lo [expr {$y - 0.2}] $hi [expr {$y + 0.2}]
            dict set result $net [list $y $lo $hi]
            puts "track $net [format %.2f $y] [format %.2f $lo] [format %.2f $hi]"
        }
    }
    return $result
}

proc draw::pin {net layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    port make
}

# rows of devices from left to right, each terminal on its own slot of the row's grid
# (pitch 1.4 um, rows that face each other across the channel offset by 0.7 um)
namespace eval draw {
    variable grid 1.4
}

proc draw::slot_at {x offset} {
    variable grid
    return [expr {$offset + ceil(($x - $offset) / $grid - 1e-6) * $grid}]
}

proc draw::strips {geometry origin} {
    lassign $origin ox oy
    set result {}
    foreach layer {ndiffc pdiffc} {
        if {![dict exists $geometry $layer]} continue
        foreach r [dict get $geometry $layer] {
            lassign $r a b c d
            lappend result [list [expr {$ox + ($a + $c) / 2}] [expr {$oy + $b}] [expr {$oy + $d}]]
        }
    }
    return [lsort -real -index 0 $result]
}

proc draw::pads {geometry origin} {
    lassign $origin ox oy
    set result {}
    foreach r [dict get $geometry polycont] {
        lassign $r a b c d
        lappend result [list [expr {$ox + ($a + $c) / 2}] [expr {$oy + ($b + $d) / 2}]]
    }
    return [lsort -real -index 0 $result]
}

# top or bottom side of the guard ring's tap, in placed coordinates
proc draw::ring_side {geometry origin side} {
    lassign $origin ox oy
    set best ""
    foreach layer {psubdiffcont nsubdiffcont} {
        if {![dict exists $geometry $layer]} continue
        foreach r [dict get $geometry $layer] {
            lassign $r a b c d
            if {$c - $a < $d - $b} continue
            if {$best eq "" || ($side eq "top" && $b > [lindex $best 1]) || ($side eq "bottom" && $b < [lindex $best 1])} {
                set best $r
            }
        }
    }
    lassign $best a b c d
    return [list [expr {$ox + $a}] [expr {$oy + $b}] [expr {$ox + $c}] [expr {$oy + $d}]]
}

# a transistor with a guard ring, gate contacts at both ends of each finger and the ring's
# tap in metal1 on the side that faces the row's rail
proc draw::mos_geometry {model w l nf {extra {}}} {
    # the generator's w is that of one finger
    set params [list w [expr {$w / double($nf)}] l $l nf $nf guard 1 topc 1 botc 1 full_metal 1]
    if {[string match *pfet* $model]} {
        lappend params viagt 100
    } else {
        lappend params viagb 100
    }
    return [generate $model {*}$params {*}$extra]
}

# levels of the source and drain bars inside a finger
proc draw::levels {strip fingers} {
    lassign $strip x y1 y2
    set middle [expr {($y1 + $y2) / 2}]
    set half [expr {($y2 - $y1) / 2}]
    # one finger's source and drain bars leave in opposite directions and may share a level
    if {$fingers == 1 && $half < 0.45} {
        return [list $middle $middle]
    }
    set offset [expr {max(0.25, $half / 2)}]
    return [list [expr {$middle + $offset}] [expr {$middle - $offset}]]
}

# a transistor whose strips alternate source and drain, its source, gate and drain on
# three slots in a row, returning the right end used
proc draw::mos {x y align offset model w l nf drain gate source} {
    variable grid
    set geometry [mos_geometry $model $w $l $nf]
    lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
    set height [expr {$ey2 - $ey1}]
    set y0 [expr {$align eq "bottom" ? $y : $y - $height}]
    set first [lindex [strips $geometry {0 0}] 0 0]
    lassign [lindex [strips $geometry {0 0}] 0] -> sy1 sy2
    if {$nf > 1 && $sy2 - $sy1 < 0.9} {
        return [mos_narrow $x $y0 $offset $geometry $drain $gate $source]
    }
    # the source slot sits half a pitch left of the first strip, so that the source and
    # drain bars of a narrow finger can share one level
    set slot [slot_at [expr {$x + $first - $ex1 - 0.5 * $grid}] $offset]
    set origin [place $geometry [expr {$slot + 0.5 * $grid - ($first - $ex1)}] $y0]
    set strips [strips $geometry $origin]
    lassign [levels [lindex $strips 0] $nf] high low
    set sourcePoints {}
    set drainPoints {}
    set index 0
    foreach strip $strips {
        if {$index % 2 == 0} {
            lappend sourcePoints [list [lindex $strip 0] $high]
        } else {
            lappend drainPoints [list [lindex $strip 0] $low]
        }
        incr index
    }
    set gatePoints [pads $geometry $origin]
    set sourceSlot $slot
    set gateSlot [expr {$slot + $grid}]
    set drainSlot [expr {$slot + 2 * $grid}]
    foreach point $sourcePoints {via1 {*}$point 0.13 0.16}
    foreach point $drainPoints {via1 {*}$point 0.13 0.16}
    foreach point $gatePoints {via1 {*}$point 0.16 0.13}
    terminal $source $sourceSlot $sourcePoints
    terminal $gate $gateSlot $gatePoints
    terminal $drain $drainSlot $drainPoints
    set right [expr {[lindex $origin 0] + $ex2}]
    mark_slots $offset $sourceSlot $gateSlot $drainSlot
    return [list [expr {max($right, $drainSlot + 0.6)}] $geometry $origin]
}

# fingers under 0.9 um leave too little height for two bars between the gate pads, so the
# gate takes only the upper pads and thinner bars, and the drain and gate slots lie right
# of the device, where no source bar passes under their vias
proc draw::mos_narrow {x y0 offset geometry drain gate source} {
    variable grid
    lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
    set first [lindex [strips $geometry {0 0}] 0 0]
    set slot [slot_at [expr {$x + $first - $ex1 - 0.5 * $grid}] $offset]
    set origin [place $geometry [expr {$slot + 0.5 * $grid - ($first - $ex1)}] $y0]
    set strips [strips $geometry $origin]
    lassign [lindex $strips 0] -> y1 y2
    set middle [expr {($y1 + $y2) / 2}]
    # the strips span the contacts, whose ends lie 0.22 um inside the gate pads' metal
    set high [expr {$y2 - 0.09}]
    set low [expr {$high - 0.425}]
    set sourcePoints {}
    set drainPoints {}
    set index 0
    foreach strip $strips {
        if {$index % 2 == 0} {
            lappend sourcePoints [list [lindex $strip 0] $high]
        } else {
            lappend drainPoints [list [lindex $strip 0] $low]
        }
        incr index
    }
    set gatePoints {}
    foreach pad [pads $geometry $origin] {
        if {[lindex $pad 1] > $middle} {lappend gatePoints $pad}
    }
    set sourceSlot $slot
    set drainSlot [slot_at [expr {[lindex $strips end 0] + 0.455}] $offset]
    set gateSlot [expr {$drainSlot + $grid}]
    foreach point [concat $sourcePoints $drainPoints] {via1 {*}$point 0.16 0.13}
    foreach point $gatePoints {via1 {*}$point 0.16 0.13}
    terminal $source $sourceSlot $sourcePoints 0.14
    terminal $gate $gateSlot $gatePoints 0.14
    terminal $drain $drainSlot $drainPoints 0.14
    set right [expr {[lindex $origin 0] + $ex2}]
    mark_slots $offset $sourceSlot $gateSlot $drainSlot
    return [list [expr {max($right, $gateSlot + 0.6)}] $geometry $origin]
}

# a chopper switch, drawn as draw::mos but with its gate leaving upward from the upper
# pads to its phase line, so that the phase wire never enters the channel
namespace eval draw {
    variable risers {}
}

proc draw::switch {x y offset model w l drain gate source} {
    variable grid
    variable risers
    set geometry [mos_geometry $model $w $l 1]
    lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
    set first [lindex [strips $geometry {0 0}] 0 0]
    set slot [slot_at [expr {$x + $first - $ex1 - 0.5 * $grid}] $offset]
    set origin [place $geometry [expr {$slot + 0.5 * $grid - ($first - $ex1)}] $y]
    lassign [strips $geometry $origin] sourceStrip drainStrip
    lassign [levels $sourceStrip 1] high low
    set sourcePoint [list [lindex $sourceStrip 0] $high]
    set drainPoint [list [lindex $drainStrip 0] $low]
    set middle [expr {([lindex $sourceStrip 1] + [lindex $sourceStrip 2]) / 2}]
    set gatePoints {}
    foreach pad [pads $geometry $origin] {
        if {[lindex $pad 1] > $middle} {
            lappend gatePoints $pad
        } else {
            # the lower pad's own metal is under the minimum area
            square m1 {*}$pad 0.16 0.13
        }
    }
    via1 {*}$sourcePoint 0.13 0.16
    via1 {*}$drainPoint 0.13 0.16
    set gateSlot [expr {$slot + $grid}]
    foreach point $gatePoints {
        via1 {*}$point 0.16 0.13
        lassign $point px py
        rect m2 [expr {min($px, $gateSlot) - 0.13}] [expr {$py - 0.16}] [expr {max($px, $gateSlot) + 0.13}] [expr {$py + 0.16}]
        via2 $gateSlot $py
        lappend risers [list $gate $gateSlot $py]
    }
    terminal $source $slot [list $sourcePoint]
    terminal $drain [expr {$slot + 2 * $grid}] [list $drainPoint]
    mark_slots $offset $slot $gateSlot [expr {$slot + 2 * $grid}]
    set right [expr {[lindex $origin 0] + $ex2}]
    return [list [expr {max($right, $slot + 2 * $grid + 0.6)}] $geometry $origin]
}

# phase lines on metal4 above the switches, in the given order from the bottom, with a vss
# shield below them that drops to the channel at the slot given. Returns each line's left end
proc draw::phase_lines {bottom order shieldSlot} {
    variable risers
    foreach item $risers {
        lassign $item net x
        lappend spans($net) $x
    }
    set lo 1e9
    set hi -1e9
    foreach net $order {
        set lo [expr {min($lo, [tcl::mathfunc::min {*}$spans($net)])}]
        set hi [expr {max($hi, [tcl::mathfunc::max {*}$spans($net)])}]
    }
    set lo [expr {min($lo, $shieldSlot) - 0.5}]
    set hi [expr {max($hi, $shieldSlot) + 0.5}]
    rect m4 $lo [expr {$bottom - 0.2}] $hi [expr {$bottom + 0.2}]
    via3 $shieldSlot $bottom
    stub vss $shieldSlot $bottom
    set lineY [dict create]
    set index 1
    foreach net $order {
        dict set lineY $net [expr {$bottom + $index * 0.8}]
        incr index
    }
    foreach item $risers {
        lassign $item net x py
        set y [dict get $lineY $net]
        rect m3 [expr {$x - 0.17}] $py [expr {$x + 0.17}] $y
        via3 $x $y
    }
    set result {}
    foreach net $order {
        set y [dict get $lineY $net]
        set a [expr {[tcl::mathfunc::min {*}$spans($net)] - 0.25}]
        set b [expr {[tcl::mathfunc::max {*}$spans($net)] + 0.25}]
        rect m4 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]
        dict set result $net [list [expr {$a + 0.3}] $y]
    }
    return $result
}

proc draw::mark_slots {offset args} {
    variable used
    foreach slot $args {
        set used([format %.2f $slot]) 1
    }
}

proc draw::slot_free {slot} {
    variable used
    return [expr {![info exists used([format %.2f $slot])]}]
}

# the guard ring's tap strapped in metal1 to a rail at railY
proc draw::strap {geometry origin side railY} {
    lassign [ring_side $geometry $origin $side] a b c d
    set middle [expr {($a + $c) / 2}]
    set half [expr {min(1.0, ($c - $a) / 2)}]
    rect m1 [expr {$middle - $half}] [expr {($b + $d) / 2}] [expr {$middle + $half}] $railY
}

# first free slot at or right of x
proc draw::free_slot {x offset} {
    variable grid
    set slot [slot_at $x $offset]
    while {![slot_free $slot]} {set slot [expr {$slot + $grid}]}
    mark_slots $offset $slot
    return $slot
}

# a poly resistor beside the capacitors, its two ends on free slots
proc draw::resistor {x ybottom offset w l first second} {
    set geometry [generate sky130_fd_pr__res_high_po_0p35 w $w l $l]
    set origin [place $geometry $x $ybottom]
    lassign $origin ox oy
    set ends {}
    foreach r [dict get $geometry xpolycontact] {
        lassign $r a b c d
        lappend ends [list [expr {$ox + ($a + $c) / 2}] [expr {$oy + ($b + $d) / 2}]]
    }
    set ends [lsort -real -decreasing -index 1 $ends]
    set right [expr {$ox + [lindex [dict get $geometry extent] 2]}]
    set slot [free_slot [expr {$right + 0.4}] $offset]
    set slot2 [free_slot [expr {$slot + 0.1}] $offset]
    foreach point $ends {via1 {*}$point 0.16 0.16}
    terminal $first $slot [list [lindex $ends 0]]
    terminal $second $slot2 [list [lindex $ends 1]]
    return [expr {$slot2 + 0.6}]
}

# a MIM capacitor above the channel, its top plate leaving downward on metal4 to a via3 clear
# of the capacitor and its bottom plate's metal3 descending directly
proc draw::mim {x ybottom offset w l top bottom} {
    variable grid
    set geometry [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
    lassign [bounds [dict get $geometry mimcapcontact]] c1 c2 c3 c4

    # move right until two free slots of the row below lie under the top plate
    for {set shift 0} {$shift < 60} {incr shift} {
        set ox [expr {$x + $shift * $grid - $ex1}]
        set free {}
        for {set slot [slot_at [expr {$ox + $c1 + 0.4}] $offset]} {$slot < $ox + $c3 - 0.4} {set slot [expr {$slot + $grid}]} {
            if {[slot_free $slot]} {lappend free $slot}
        }
        if {[llength $free] >= 2} break
    }
    if {[llength $free] < 2} {error "no free slots under the capacitor at $x"}
    lassign $free slot slot2
    mark_slots $offset $slot $slot2
    set origin [place $geometry [expr {$ox + $ex1}] $ybottom]
    lassign $origin ox oy
    lassign [bounds [dict get $geometry metal3]] p1 p2 p3 p4
    set capBottom [expr {$oy + [lindex [bounds [dict get $geometry mimcap]] 1]}]
    set plateBottom [expr {$oy + $p2}]

    # the via3 keeps 1.34 um from the capacitor (capm.11)
    set viaY [expr {$capBottom - 1.6}]
    rect m4 [expr {$slot - 0.3}] [expr {$oy + $c2 + 0.5}] [expr {$slot + 0.3}] [expr {$viaY - 0.2}]
    via3 $slot $viaY
    stub $top $slot $viaY
    stub $bottom $slot2 [expr {$plateBottom + 0.2}]
    return [expr {$ox + $ex2}]
}

# transistors side by side that share nets, each shared net on one slot. Every finger is at
# least 1 um wide, so that sources and drains have levels of their own
proc draw::group {x y align offset gap railY devices} {
    # a start that leaves some net no slot is moved right by a quarter pitch
    for {set attempt 0} {$attempt < 4} {incr attempt} {
        set plan [group_plan [expr {$x + $attempt * 0.35}] $y $align $offset $gap $devices]
        if {$plan ne ""} break
    }
    if {$plan eq ""} {error "no slots for the group at $x"}
    lassign $plan placements slots points cursor
    foreach placement $placements {
        lassign $placement geometry cx y0
        set origin [place $geometry $cx $y0]
        strap $geometry $origin [expr {$align eq "bottom" ? "top" : "bottom"}] $railY
    }
    dict for {net own} $points {
        foreach point $own {
            lassign $point px py kind
            if {$kind eq "gate"} {
                via1 $px $py 0.16 0.13
            } else {
                via1 $px $py 0.13 0.16
            }
        }
    }
    dict for {net chosen} $slots {
        mark_slots $offset $chosen
        terminal $net $chosen [lmap point [dict get $points $net] {lrange $point 0 1}]
    }
    return [expr {$cursor - $gap}]
}

# the group's device places and each net's slot, or nothing if some net finds no slot
proc draw::group_plan {x y align offset gap devices} {
    variable grid
    set points [dict create]
    set placements {}
    set cursor $x
    foreach device $devices {
        lassign $device kind model w l nf drain gate source
        set geometry [mos_geometry $model $w $l $nf]
        lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
        set y0 [expr {$align eq "bottom" ? $y : $y - ($ey2 - $ey1)}]
        set origin [list [expr {$cursor - $ex1}] [expr {$y0 - $ey1}]]
        lappend placements [list $geometry $cursor $y0]
        set strips [strips $geometry $origin]
        lassign [levels [lindex $strips 0] 2] high low
        set index 0
        foreach strip $strips {
            set sx [lindex $strip 0]
            if {$index % 2 == 0} {
                dict lappend points $source [list $sx $high diffusion]
            } else {
                dict lappend points $drain [list $sx $low diffusion]
            }
            incr index
        }
        foreach pad [pads $geometry $origin] {
            dict lappend points $gate [list {*}$pad gate]
        }
        set cursor [expr {[lindex $origin 0] + $ex2 + $gap}]
    }

    # nets from the left, a bar covering no other net's point or bar on its level
    set bars {}
    set taken {}
    set slots [dict create]
    set nets [dict keys $points]
    set nets [lsort -command [list draw::leftmost $points] $nets]
    foreach net $nets {
        set own [dict get $points $net]
        set xs [lmap point $own {lindex $point 0}]
        set lo [expr {max([tcl::mathfunc::min {*}$xs] - 2 * $grid, $x + 0.3)}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + 2 * $grid}]
        set chosen ""
        for {set slot [slot_at $lo $offset]} {$slot <= $hi} {set slot [expr {$slot + $grid}]} {
            if {![slot_free $slot] || [format %.2f $slot] in $taken} continue
            set clear 1
            set mine {}
            foreach point $own {
                lassign $point px py
                set a [expr {min($slot, $px) - 0.2}]
                set b [expr {max($slot, $px) + 0.2}]
                lappend mine [list $py $a $b]
                dict for {other theirs} $points {
                    if {$other eq $net} continue
                    foreach point2 $theirs {
                        lassign $point2 qx qy
                        if {abs($qy - $py) < 0.45 && $qx > $a - 0.35 && $qx < $b + 0.35} {set clear 0}
                    }
                }
                foreach bar $bars {
                    lassign $bar by ba bb
                    if {abs($by - $py) < 0.45 && $a < $bb + 0.3 && $b > $ba - 0.3} {set clear 0}
                }
            }
            if {$clear} {
                set chosen $slot
                break
            }
        }
        if {$chosen eq ""} {return ""}
        lappend bars {*}$mine
        lappend taken [format %.2f $chosen]
        dict set slots $net $chosen
        set cursor [expr {max($cursor, $chosen + 0.6 + $gap)}]
    }
    return [list $placements $slots $points $cursor]
}

proc draw::leftmost {points first second} {
    set a [tcl::mathfunc::min {*}[lmap point [dict get $points $first] {lindex $point 0}]]
    set b [tcl::mathfunc::min {*}[lmap point [dict get $points $second] {lindex $point 0}]]
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
}

# devices of one model interleaved in one generated cell, in the order of pattern from the
# left, where a label stands for two fingers of that device about a shared drain, two labels
# for one finger each of two devices that share that drain, and a dash for a dummy finger.
# devices gives each label its drain and gate, and source is the guard ring's net, which
# the sources and the dummies' gates join. Returns the right end used
proc draw::centroid {x y align offset model width l pattern devices source} {
    variable grid
    set fingers 0
    foreach token $pattern {incr fingers [expr {$token eq "-" ? 1 : 2}]}
    set gates {}
    set drains {}
    dict for {label ends} $devices {
        lassign $ends drain gate
        if {$drain ni $drains} {lappend drains $drain}
        if {$gate ni $gates} {lappend gates $gate}
    }
    if {[llength $drains] != 2 || [llength $gates] > 2} {error "centroid takes two drains and at most two gates"}
    set narrow [expr {$width < 0.9}]
    if {$narrow && [llength $gates] > 1} {error "narrow fingers take one gate"}
    # narrow fingers have gate pads only above, so that their sources drop to the ring below
    set extra [expr {$narrow ? {botc 0 viagt 100} : {}}]
    set geometry [mos_geometry $model [expr {$width * $fingers}] $l $fingers $extra]
    lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
    set y0 [expr {$align eq "bottom" ? $y : $y - ($ey2 - $ey1)}]
    set first [lindex [strips $geometry {0 0}] 0 0]
    if {$narrow} {
        # both drains' slots left of the first strip
        set outerSlot [slot_at [expr {$x + $first - $ex1 - 0.5 * $grid}] $offset]
        set innerSlot [expr {$outerSlot + $grid}]
        set origin [place $geometry [expr {$innerSlot + 0.5 * $grid - ($first - $ex1)}] $y0]
    } else {
        set origin [place $geometry $x $y0]
    }
    set strips [strips $geometry $origin]
    set pads [pads $geometry $origin]
    lassign [lindex $strips 0] -> y1 y2
    set middle [expr {($y1 + $y2) / 2}]
    lassign [ring_side $geometry $origin top] -> topInner -> topOuter
    lassign [ring_side $geometry $origin bottom] -> bottomOuter -> bottomInner
    set ringTop [expr {($topInner + $topOuter) / 2}]
    set ringBottom [expr {($bottomInner + $bottomOuter) / 2}]

    # each strip's net and each finger's label
    set stripNet [list $source]
    set fingerLabel {}
    foreach token $pattern {
        if {$token eq "-"} {
            lappend fingerLabel -
        } else {
            lassign [concat $token $token] left right
            set drain [lindex [dict get $devices $left] 0]
            if {$drain ne [lindex [dict get $devices $right] 0]} {error "$token share no drain"}
            lappend fingerLabel $left $right
            lappend stripNet $drain
        }
        lappend stripNet $source
    }
    lassign $drains drainA drainB
    if {$narrow} {
        # the drains' bars run below the cell, 1.2 um apart and the second on metal3, and
        # the gate's above it, since two bars within the strips would couple the drains
        set level [dict create $drainA [expr {$bottomOuter - 0.6}] $drainB [expr {$bottomOuter - 1.8}]]
        set gateLevel [expr {$topOuter + 0.6}]
    } else {
        # drains above and below the sources' bar, the gates on the pads beyond them
        set quarter [expr {max(0.5, ($y2 - $y1) / 4)}]
        set level [dict create $drainA [expr {$middle + $quarter}] $drainB [expr {$middle - $quarter}]]
    }
    set points [dict create]
    set sourceXs {}
    foreach strip $strips net $stripNet {
        set sx [lindex $strip 0]
        if {$net eq $source} {
            lappend sourceXs $sx
        } else {
            dict lappend points $net [list $sx [dict get $level $net]]
        }
    }

    # the first gate on the upper pads, the second on the lower, dummies' pads up to the ring
    foreach pad $pads {
        lassign $pad px py
        set finger -1
        for {set f 0} {$f < $fingers} {incr f} {
            if {$px > [lindex $strips $f 0] && $px < [lindex $strips [expr {$f + 1}] 0]} {set finger $f}
        }
        set label [lindex $fingerLabel $finger]
        set upper [expr {$py > $middle}]
        if {$label eq "-"} {
            if {$upper} {rect m1 [expr {$px - 0.5}] [expr {$py - 0.115}] [expr {$px + 0.5}] $ringTop}
            continue
        }
        set gate [lindex [dict get $devices $label] 1]
        if {$upper != ($gate eq [lindex $gates 0])} continue
        via1 $px $py 0.16 0.13
        if {$narrow} {
            rect m2 [expr {$px - 0.13}] [expr {$py - 0.13}] [expr {$px + 0.13}] [expr {$gateLevel + 0.14}]
            dict lappend points $gate [list $px $gateLevel]
        } else {
            dict lappend points $gate $pad
        }
    }

    if {$narrow} {
        # sources drop on metal1 to the ring, the first drain on metal2 and the second on
        # metal3 to their bars
        foreach sx $sourceXs {
            rect m1 [expr {$sx - 0.115}] $ringBottom [expr {$sx + 0.115}] [expr {$y1 + 0.1}]
        }
        foreach point [dict get $points $drainA] {
            lassign $point sx by
            via1 $sx $middle 0.13 0.16
            rect m2 [expr {$sx - 0.13}] [expr {$by - 0.14}] [expr {$sx + 0.13}] [expr {$middle + 0.13}]
        }
        set highest -1e9
        foreach point [dict get $points $drainB] {
            lassign $point sx by
            via1 $sx $middle 0.13 0.16
            via2 $sx $middle
            rect m3 [expr {$sx - 0.17}] [expr {$by - 0.15}] [expr {$sx + 0.17}] $middle
            set highest [expr {max($highest, $sx)}]
        }
        set by [dict get $level $drainB]
        rect m3 [expr {$outerSlot - 0.17}] [expr {$by - 0.15}] [expr {$highest + 0.17}] [expr {$by + 0.15}]
        stub $drainB $outerSlot $by
        set gateSlot [slot_at [expr {[lindex $strips end 0] + 0.455}] $offset]
        terminal $drainA $innerSlot [dict get $points $drainA] 0.14
        terminal [lindex $gates 0] $gateSlot [dict get $points [lindex $gates 0]] 0.14
        set slots [list $outerSlot $innerSlot $gateSlot]
    } else {
        # the sources join on a metal2 bar, and the outer strips reach the ring's vertical
        # sides in local interconnect, since the sides carry no metal1
        set sides {}
        foreach layer {psubdiffcont nsubdiffcont} {
            if {![dict exists $geometry $layer]} continue
            foreach r [dict get $geometry $layer] {
                lassign $r a b c d
                if {$c - $a < $d - $b} {lappend sides [expr {[lindex $origin 0] + ($a + $c) / 2}]}
            }
        }
        set left [tcl::mathfunc::min {*}$sides]
        set right [tcl::mathfunc::max {*}$sides]
        rect locali [expr {$left - 0.085}] [expr {$middle - 0.2}] [lindex $strips 0 0] [expr {$middle + 0.2}]
        rect locali [lindex $strips end 0] [expr {$middle - 0.2}] [expr {$right + 0.085}] [expr {$middle + 0.2}]
        foreach sx $sourceXs {via1 $sx $middle 0.13 0.16}
        rect m2 [expr {[lindex $sourceXs 0] - 0.13}] [expr {$middle - 0.16}] \
            [expr {[lindex $sourceXs end] + 0.13}] [expr {$middle + 0.16}]
        foreach net $drains {
            foreach point [dict get $points $net] {via1 {*}$point 0.13 0.16}
        }
        # the slots at the left end in the order first gate, drains, second gate, whose via2
        # stacks keep clear of the other levels' bars
        set slot [slot_at [expr {[lindex $strips 0 0] + 0.5 * $grid}] $offset]
        set slots {}
        foreach net [concat [lindex $gates 0] $drains [lrange $gates 1 end]] {
            terminal $net $slot [dict get $points $net]
            lappend slots $slot
            set slot [expr {$slot + $grid}]
        }
    }
    mark_slots $offset {*}$slots

    # each device's centroid, for the drawing's log
    dict for {label ends} $devices {
        set sum 0.0
        set count 0
        for {set f 0} {$f < $fingers} {incr f} {
            if {[lindex $fingerLabel $f] ne $label} continue
            set sum [expr {$sum + ([lindex $strips $f 0] + [lindex $strips [expr {$f + 1}] 0]) / 2}]
            incr count
        }
        puts "centroid [join $ends /] [format %.3f [expr {$sum / $count}]] fingers $count"
    }
    set end [expr {max([lindex $origin 0] + $ex2, [tcl::mathfunc::max {*}$slots] + 0.6)}]
    return [list $end $geometry $origin]
}
