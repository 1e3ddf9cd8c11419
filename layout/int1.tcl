set here [file dirname [file normalize [info script]]]
source [file join $here devices.tcl]
source [file join $here oa1.tcl]
source [file join $here cmfb1.tcl]
set output [file normalize [file join $here .. build layout int1.gds]]

load int1 -silent
drc off
snap internal

set p sky130_fd_pr__pfet_01v8_lvt
set n sky130_fd_pr__nfet_01v8
set nl sky130_fd_pr__nfet_01v8_lvt

# rows of devices
lassign [oa1::rows vdd vss en ib suma sumb outp outn cmfb_in \
    chop_straight chop_cross chop_straight_b chop_cross_b] ampA ampB ampC ampTail
lassign [cmfb1::rows vdd vss p1 p2 rst outp outn vocm ibcm cmfb_out] cmA cmB cmC

# reset short, sense switches and their mirror, summing node clamps and replica diode. The
# two halves' switches are neighbours and share their gate and vcmi stubs
set switchA [list [list mos $p 20 0.35 4 outp rstbar outn]]
set replica [list [list mos $n 1 2 1 ibcm ibcm vss]]
set switchB [list \
    [list group \
        [list mos $n 4 0.15 2 sense p1e vcmi] \
        [list mos $n 4 0.15 2 mirror p1e vcmi] \
        [list mos $n 2 0.15 1 suma rst vcmi] \
        [list mos $n 2 0.15 1 sumb rst vcmi]] \
    [list group \
        [list mos $n 4 0.15 2 sense p2e suma] \
        [list mos $n 4 0.15 2 mirror p2e sumb]] \
    [list mos $nl 20 0.15 4 outp rst outn]]

# the replica diode ends the pmos row, its tap ring reaching vss through the substrate
set rowA [concat $ampA $switchA [lrange $cmA 0 3] $ampTail [lrange $cmA 4 end] $replica]
set rowB [concat $ampB $switchB $cmB]
# cmfb1's small capacitors sit between the Miller capacitors, their stubs clear of the
# input pair
set rowC [concat [lrange $ampC 0 2] $cmC [lrange $ampC 3 5]]

# heights from the bottom, with the vss rail, nmos row, channel, pmos row, vdd rail,
# capacitor row (whose stubs pass through free slots of the pmos row) and array

# the channel's top lines hold the sensitive nets, each with vss beside it, on the vss
# net's own track or on shields that rise from the vss rail at the left. OA1's common-mode
# nets follow them, since the charge that any neighbour's step leaves on them shifts the
# output common mode for many cycles
set fixedLines {
    shieldTop suma shieldA sense vss mirror shieldB sumb shieldC {amp_gatea amp_gateb} shieldD
    shieldE cmfb_in shieldF cmfb_out shieldG
}
set shields {shieldTop suma shieldA {suma sense} shieldB {mirror sumb} shieldC {sumb amp_gatea amp_gateb}
             shieldD {amp_gatea amp_gateb} shieldE cmfb_in shieldF {cmfb_in cmfb_out}
             shieldG cmfb_out}

# the other channel nets in the order that they take tracks from the top, outputs last, so
# that they stay apart from the summing nodes
set trackOrder {
    cm_p1b ibcm vdd amp_zerob cm_preset p2 en p1e cm_rcn
    amp_enb amp_topa vocm cm_gatemid ib cm_pcn
    vcmi rst amp_pbias amp_ncas cm_pcp amp_zeroa amp_pcas cm_ron
    amp_firsta rstbar p2e cm_presetb outp amp_firstb amp_folda cm_pop
    cm_rcp cm_rop amp_foldb cm_pon amp_tail amp_topb p1 outn amp_casa amp_casb amp_upa amp_upb
}
set trackCount 35
set vssRail {0.0 1.0}
set rowBTop 12.0
set channelBottom 13.0
set channelTop [expr {$channelBottom + 1.0 + $trackCount * 0.8}]
set rowABottom [expr {$channelTop + 1.0}]
set vddRail [list [expr {$rowABottom + 29.0}] [expr {$rowABottom + 30.0}]]
set rowCBottom [expr {[lindex $vddRail 1] + 2.0}]
set feedY [expr {$rowCBottom + 36.0}]

proc build_row {devices start offset y align railY gap} {
    global wellRuns pairX pairRight
    set wellRuns {}
    set runStart ""
    set x $start
    set last ""
    foreach device $devices {
        set kind [lindex $device 0]
        # in the pmos row, nmos devices keep clear of the wells and take their body from the
        # substrate, and the pair's well is the tail, 1.27 um from the others (nwell.2a)
        set class none
        if {$align eq "bottom" && $kind in {mos switch centroid}} {
            set class [expr {[string match *nfet* [lindex $device 1]] ? "substrate" : "well"}]
        } elseif {$kind eq "pair"} {
            set class pair
        }
        if {$runStart ne "" && $class ne "well"} {
            lappend wellRuns [list $runStart $x]
            set runStart ""
        }
        if {$class eq "pair" || $last eq "pair"} {
            set x [expr {$x + 1.6}]
        } elseif {($class eq "substrate" && $last eq "well") || ($class eq "well" && $last eq "substrate")} {
            set x [expr {$x + 1.0}]
        }
        if {$class eq "well" && $runStart eq ""} {set runStart $x}
        set strapSide [expr {$align eq "bottom" ? "top" : "bottom"}]
        switch $kind {
            mos {
                lassign [draw::mos $x $y $align $offset {*}[lrange $device 1 end]] right geometry origin
                if {$class ne "substrate"} {draw::strap $geometry $origin $strapSide $railY}
            }
            centroid {
                lassign [draw::centroid $x $y $align $offset {*}[lrange $device 1 end]] right geometry origin
                draw::strap $geometry $origin $strapSide $railY
            }
            switch {
                lassign [draw::switch $x $y $offset {*}[lrange $device 1 end]] right geometry origin
                if {$class ne "substrate"} {draw::strap $geometry $origin $strapSide $railY}
            }
            group {
                set right [draw::group $x $y $align $offset 1.0 $railY [lrange $device 1 end]]
            }
            pair {
                set pairX $x
                lassign [oa1::pair $x $y $offset {*}[lrange $device 1 end]] right geometry origin
                set pairRight $right
            }
            res {
                set right [draw::resistor $x $y $offset {*}[lrange $device 1 end]]
            }
            mim {
                set right [draw::mim $x $y $offset {*}[lrange $device 1 end]]
            }
        }
        set x [expr {$right + $gap}]
        set last [expr {$class eq "none" ? $kind : $class}]
    }
    if {$runStart ne ""} {lappend wellRuns [list $runStart $x]}
    return $x
}

# array nets reach the channel on trunks at the left, clear of row A's devices
set trunkNets {suma sense vss mirror sumb}
set trunkX {}
for {set k 0} {$k < 5} {incr k} {lappend trunkX [expr {2.8 * $k}]}

# the wells of neighbouring devices touch and merge, so do the substrate taps
set rowAEnd [build_row $rowA 13.0 0.0 $rowABottom bottom [lindex $vddRail 0] 0.0]

# one n well under each run of vdd devices, so that no sliver of space is left between
# neighbouring wells
foreach run $wellRuns {
    lassign $run left right
    draw::rect nwell $left $rowABottom $right [expr {$rowABottom + 28.0}]
}

# the chopper's phase lines above the input pair, their vss shield dropping to the channel
# through a slot over the pair
set phaseOrder {chop_straight chop_cross chop_straight_b chop_cross_b}
set shieldSlot [draw::free_slot [expr {$pairX + 2.0}] 0.0]
set phaseEnds [draw::phase_lines [expr {$::oa1::pairTop + 1.0}] $phaseOrder $shieldSlot]

# no stub of the capacitor row passes over the input pair
for {set slot [draw::slot_at $pairX 0.0]} {$slot < $pairRight} {set slot [expr {$slot + $draw::grid}]} {
    draw::mark_slots 0.0 $slot
}
set rowBEnd [build_row $rowB 1.6 0.7 $rowBTop top [lindex $vssRail 1] 0.0]
set rowCEnd [build_row $rowC 14.0 0.0 $rowCBottom bottom 0 1.6]

# rails and their taps into the channel
draw::rect m1 0.8 [lindex $vddRail 0] $rowAEnd [lindex $vddRail 1]
draw::via1 1.4 [expr {[lindex $vddRail 0] + 0.5}]
draw::via2 1.4 [expr {[lindex $vddRail 0] + 0.5}]
draw::stub vdd 1.4 [expr {[lindex $vddRail 0] + 0.5}]
draw::rect m1 0 [lindex $vssRail 0] $rowBEnd [lindex $vssRail 1]
draw::via1 0.7 [expr {[lindex $vssRail 0] + 0.5}]
draw::via2 0.7 [expr {[lindex $vssRail 0] + 0.5}]
draw::stub vss 0.7 [expr {[lindex $vssRail 0] + 0.5}]

source [file join $here array.tcl]

foreach {shield neighbours} $shields {
    draw::stub $shield 0.7 [expr {[lindex $vssRail 0] + 0.5}]
    set reach 0
    foreach net $neighbours {set reach [expr {max($reach, [lindex [draw::net_span $net] 1])}]}
    set draw::reach($shield) $reach
}
# OA1's common-mode node runs beside no reset or enable line, whose step at the release of
# reset would kick the output common mode out of its band
set quiet {rst rstbar cm_preset cm_presetb cm_gatemid en amp_enb}
set apart [list cmfb_in $quiet cmfb_out $quiet]
set placed [draw::channel $channelTop [draw::pack_tracks $fixedLines $trackOrder $trackCount $apart]]

# ports
foreach net {vdd vss en p1 p2 p1e p2e rst rstbar sense ib ibcm vcmi vocm outp outn cmfb_out cmfb_in} {
    lassign [dict get $placed $net] y lo hi
    draw::pin $net m4 [expr {$lo + 0.3}] $y
}
foreach net {returna returnb offplate refplate} {
    draw::pin $net m3 {*}$arrayPort($net)
}
foreach net $phaseOrder {
    draw::pin $net m4 {*}[dict get $phaseEnds $net]
}

puts "rows end at $rowAEnd $rowBEnd $rowCEnd"
select top cell
puts "int1 size [box size]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
