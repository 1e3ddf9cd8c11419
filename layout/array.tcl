set unit [draw::generate sky130_fd_pr__cap_mim_m3_1 w 15.32 l 15.32]
lassign [dict get $unit extent] ux1 uy1 ux2 uy2
lassign [draw::bounds [dict get $unit mimcapcontact]] mc1 mc2 mc3 mc4
lassign [draw::bounds [dict get $unit mimcap]] cm1 cm2 cm3 cm4
lassign [draw::bounds [dict get $unit via3]] bc1 bc2 bc3 bc4
# 1.2 um between plates keeps each plate 1.34 um from its neighbour's capacitor (capm.11)
set pitchX [expr {$ux2 - $ux1 + 1.2}]
# each gap between rows holds up to three metal5 lines 3.2 um apart, 2 um from the plates
set rowGap 10.4
set pitchY [expr {$uy2 - $uy1 + $rowGap}]
set arrayX 14.5
set arrayY [expr {$feedY + 2.5}]

# interior rows from the top, with IA and IB for Cint of halves A and B, RA and RB for Cref,
# OA for Coff on half A, OB for its balance on half B and D for a dummy. Each group's
# centroid is the centre of the array. A half turn about the centre takes IA and OA onto IB
# and OB, and half A's places in the gaps onto half B's, so that the halves see like
# neighbours. Cref's two units can't follow, since each group keeps its centroid
set interior {
    {IB IB IA IA IA IA IB IB RA}
    {RB OB OA OA D  OB OB OA RB}
    {RA IA IA IB IB IB IB IA IA}
}
set plates {IA {suma returna} IB {sumb returnb} RA {sense refplate} RB {mirror vss}
            OA {sense offplate} OB {mirror vss} D {vss vss} R {mirror vss}}
set bottomLine {returna 6.4 returnb 3.2 offplate 0 refplate -3.2 vss -6.4}
# top-plate lines in each gap from the bottom, half B's below row 1 and above row 2 and half
# A's above rows 1 and 3, with a vss shield between the two
set gapLines {{mirror vss sumb} {suma vss sense} {mirror vss sumb} {suma vss sense}}

set layout {}
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 11} {incr column} {
        if {$row == 0 || $row == 4 || $column == 0 || $column == 10} {
            set group D
        } else {
            set group [lindex $interior [expr {3 - $row}] [expr {$column - 1}]]
        }
        lappend layout [list $group [expr {$arrayX + $column * $pitchX}] [expr {$arrayY + $row * $pitchY}]]
    }
}
# the replica, outside the matched group
set replicaY [expr {$arrayY + 4 * $pitchY + $uy2 - $uy1 + 4.2}]
for {set column 2} {$column < 9} {incr column} {
    lappend layout [list R [expr {$arrayX + $column * $pitchX}] $replicaY]
}

# bottom plates join on metal2 lines, one line per net and row. Top plates reach the line
# of their net in the gap above or below on a metal4 tab, which passes under the nearer
# line where it must, so that no top-plate line crosses a unit. Dummies tie their top
# plate to the bottom plate
set lines {}
set tabs {}
foreach item $layout {
    lassign $item group x y
    lassign [dict get $plates $group] top bottom
    lassign [draw::place $unit $x $y] ox oy
    set cx [expr {$ox + ($mc1 + $mc3) / 2}]
    set cy [expr {$oy + ($mc2 + $mc4) / 2}]
    set row [expr {round(($y - $arrayY) / $pitchY)}]
    if {$group eq "R"} {
        set ty [expr {$cy - 3.2}]
        draw::via4 $cx $ty
        dict lappend lines [list m5 $top $ty] $cx
    } elseif {$top eq "vss"} {
        draw::rect m4 [expr {$ox + $mc3 - 0.2}] [expr {$cy - 2.0}] [expr {$ox + $bc1}] [expr {$cy + 2.0}]
    } elseif {$top in [lindex $gapLines [expr {$row - 1}]]} {
        lappend tabs [list $top [expr {$row - 1}] [expr {$cx + 1.5}] [expr {$oy + $mc2 + 0.5}]]
    } else {
        lappend tabs [list $top $row [expr {$cx - 1.5}] [expr {$oy + $mc4 - 0.5}]]
    }
    set bx [expr {$ox + $cm3 + 0.35}]
    set by [expr {$cy + [dict get $bottomLine $bottom]}]
    draw::via2 $bx $by
    dict lappend lines [list m2 $bottom $by] $bx
}

# a gap line ends at its last unit, the vss shields run the full width
set lineRight [expr {$arrayX + 10 * $pitchX + $ux2 - $ux1}]
for {set gap 0} {$gap < 4} {incr gap} {
    set base [expr {$arrayY + $gap * $pitchY + $uy2 - $uy1 + 2.0}]
    foreach net [lindex $gapLines $gap] {
        set lineY($gap,$net) $base
        if {$net eq "vss"} {dict lappend lines [list m5 vss $base] $lineRight}
        set base [expr {$base + 3.2}]
    }
}
foreach tab $tabs {
    lassign $tab net gap tx from
    set ly $lineY($gap,$net)
    draw::rect m4 [expr {$tx - 0.3}] $from [expr {$tx + 0.3}] $ly
    draw::via4 $tx $ly
    dict lappend lines [list m5 $net $ly] $tx
}
set arrayRight [expr {$arrayX + 11 * $pitchX}]

# bottom-plate trunks of the signal nets on metal3 at the right
set rightX [expr {$arrayRight + 1.0}]
foreach net {returna returnb offplate refplate} {
    set rightTrunk($net) $rightX
    set rightX [expr {$rightX + 1.2}]
}

foreach {key xs} $lines {
    lassign $key layer net y
    if {$layer eq "m5"} {
        set trunk [lindex $trunkX [lsearch $trunkNets $net]]
        draw::rect m5 [expr {$trunk - 0.8}] [expr {$y - 0.8}] [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$y + 0.8}]
        draw::via4 $trunk $y
        lappend trunkSpan($net) $y
    } elseif {$net eq "vss"} {
        set trunk [lindex $trunkX [lsearch $trunkNets vss]]
        draw::rect m2 [expr {$trunk - 0.3}] [expr {$y - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.25}]
        draw::via2 $trunk $y
        draw::via3 $trunk $y
        draw::square m3 $trunk $y 0.4
        lappend trunkSpan(vss) $y
    } else {
        set trunk $rightTrunk($net)
        draw::rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.25}] [expr {$trunk + 0.3}] [expr {$y + 0.25}]
        draw::via2 $trunk $y
        lappend rightSpan($net) $y
    }
}

# trunks down to the feed points above row A, where metal3 takes over
foreach net $trunkNets trunk $trunkX {
    set top [expr {[tcl::mathfunc::max {*}$trunkSpan($net)] + 0.8}]
    draw::rect m4 [expr {$trunk - 0.65}] [expr {$feedY - 0.3}] [expr {$trunk + 0.65}] $top
    draw::via3 $trunk $feedY
    draw::stub $net $trunk $feedY
}
foreach net {returna returnb offplate refplate} {
    set x $rightTrunk($net)
    set y1 [expr {[tcl::mathfunc::min {*}$rightSpan($net)] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$rightSpan($net)] + 0.5}]
    draw::rect m3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    set arrayPort($net) [list $x [expr {($y1 + $y2) / 2}]]
}
