namespace eval oa1 {}

# OA1's devices for each row as {kind args...}, on int1's nets, its inner nets named amp_*
proc oa1::rows {vdd vss en ib inp inn outp outn cmfb straight cross straightb crossb} {
    set p sky130_fd_pr__pfet_01v8
    set pl sky130_fd_pr__pfet_01v8_lvt
    set n sky130_fd_pr__nfet_01v8

    # pmos row, whose wide devices at the ends leave free slots for the capacitors' stubs
    set left [list \
        [list mos $pl 8 2 1 amp_ncas amp_pbias $vdd] \
        [list mos $pl 16 2 2 amp_pbias amp_pbias $vdd] \
        [list mos $pl 7 1 1 $outp amp_firsta $vdd] \
        [list mos $p 0.42 0.5 1 amp_pbias $en $vdd] \
        [list mos $p 0.42 0.5 1 amp_firsta $en $vdd] \
        [list mos $p 1 0.15 1 amp_enb $en $vdd] \
        [list mos $pl 0.6 2 1 amp_pcas amp_pcas $vdd] \
        [list mos $pl 10 4 1 amp_topa amp_firsta $vdd] \
        [list mos $pl 10 4 1 amp_topa amp_firstb $vdd] \
        [list mos $pl 20 1 1 amp_firsta amp_pcas amp_upa]]
    set right [list \
        [list mos $pl 20 1 1 amp_firstb amp_pcas amp_upb] \
        [list mos $pl 10 4 1 amp_topb amp_firsta $vdd] \
        [list mos $pl 10 4 1 amp_topb amp_firstb $vdd] \
        [list mos $p 0.42 0.5 1 amp_firstb $en $vdd] \
        [list mos $pl 7 1 1 $outn amp_firstb $vdd]]
    set tail [list [list mos $pl 64 2 8 amp_tail amp_pbias $vdd]]

    # the chopper's switches beside the pair, from the outside in the load, folding and
    # input switches, half B's a mirror of half A's. Each switch's gate rises to the
    # chopper's phase lines above the row, clear of the channel and the summing nodes
    set chopA [list \
        [list switch $p 4 0.15 amp_topb $crossb amp_upa] \
        [list switch $p 4 0.15 amp_topa $straightb amp_upa] \
        [list switch $n 4 0.15 amp_foldb $cross amp_casa] \
        [list switch $n 4 0.15 amp_folda $straight amp_casa] \
        [list switch $n 2 0.15 $inn $cross amp_gatea] \
        [list switch $n 2 0.15 $inp $straight amp_gatea]]
    set chopB [list \
        [list switch $n 2 0.15 amp_gateb $straight $inn] \
        [list switch $n 2 0.15 amp_gateb $cross $inp] \
        [list switch $n 4 0.15 amp_casb $straight amp_foldb] \
        [list switch $n 4 0.15 amp_casb $cross amp_folda] \
        [list switch $p 4 0.15 amp_upb $straightb amp_topb] \
        [list switch $p 4 0.15 amp_upb $crossb amp_topa]]
    set rowA [concat $left $chopA [list [list pair amp_tail amp_folda amp_foldb amp_gatea amp_gateb]] $chopB $right]

    # the sinks of ten fingers each in common centroid, whose five finger pairs each need
    # two dummies inside to share one centre
    set sinks [list A [list amp_folda $ib] B [list amp_foldb $ib]]

    # nmos row, the cascodes left of the sinks, whose drains leave at the left under the pair
    set rowB [list \
        [list mos $n 0.42 0.15 1 amp_enb $en $vss] \
        [list mos $n 0.42 0.5 1 $ib amp_enb $vss] \
        [list mos $n 0.42 0.5 1 $cmfb amp_enb $vss] \
        [list mos $n 0.42 0.5 1 amp_ncas amp_enb $vss] \
        [list mos $n 1.5 6 2 $ib $ib $vss] \
        [list mos $n 1.5 6 2 amp_pbias $ib $vss] \
        [list mos $n 0.75 6 1 amp_pcas $ib $vss] \
        [list mos $n 0.42 8.5 1 amp_ncas amp_ncas $vss] \
        [list mos $n 8.4 2 7 $outp $cmfb $vss] \
        [list mos $n 5 0.5 1 amp_firsta amp_ncas amp_casa] \
        [list mos $n 5 0.5 1 amp_firstb amp_ncas amp_casb] \
        [list centroid $n 0.68 6 {- A B B - A A B B - A A B -} $sinks $vss] \
        [list mos $n 8.4 2 7 $outn $cmfb $vss]]

    # nulling resistors and Miller capacitors, each of two units since the generator draws
    # no side above 30 um
    set rowC [list \
        [list res 0.35 12 amp_zeroa amp_firsta] \
        [list mim 27.6 27.6 amp_zeroa $outp] \
        [list mim 27.6 27.6 amp_zeroa $outp] \
        [list mim 27.6 27.6 amp_zerob $outn] \
        [list mim 27.6 27.6 amp_zerob $outn] \
        [list res 0.35 12 amp_zerob amp_firstb]]
    return [list $rowA $rowB $rowC $tail]
}

# the input pair, 16 fingers in pairs that share a drain, in the order A B B A A B B A,
# between two dummy fingers tied to the tail
proc oa1::pair {x y offset tail folda foldb inp inn} {
    set grid $draw::grid
    set pattern {A B B A A B B A}
    set fingers [expr {2 * [llength $pattern] + 2}]
    set last [expr {$fingers - 1}]
    set centreStrip [expr {$fingers / 2}]
    set geometry [draw::mos_geometry sky130_fd_pr__pfet_01v8 [expr {14 * $fingers}] 0.9 $fingers]
    lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
    set origin [draw::place $geometry $x $y]
    lassign $origin ox oy
    set strips [draw::strips $geometry $origin]
    set pads [draw::pads $geometry $origin]
    lassign [lindex $strips 0] x0 y1 y2
    set middle [expr {($y1 + $y2) / 2}]
    set quarter [expr {($y2 - $y1) / 4}]

    set tailPoints {}
    set drainA {}
    set drainB {}
    set index 0
    foreach strip $strips {
        set sx [lindex $strip 0]
        if {$index % 2 == 1 || $index == 0 || $index == $fingers} {
            lappend tailPoints [list $sx [expr {$middle + $quarter}]]
        } elseif {[lindex $pattern [expr {$index / 2 - 1}]] eq "A"} {
            lappend drainA [list $sx $middle]
        } else {
            lappend drainB [list $sx [expr {$middle - $quarter}]]
        }
        incr index
    }

    # each finger has a pad above and below, A taking the upper ones and B the lower
    set gateA {}
    set gateB {}
    set dummies {}
    foreach pad $pads {
        lassign $pad px py
        set finger -1
        for {set f 0} {$f < $fingers} {incr f} {
            if {$px > [lindex $strips $f 0] && $px < [lindex $strips [expr {$f + 1}] 0]} {set finger $f}
        }
        if {$finger == 0 || $finger == $last} {
            if {$py > $middle} {lappend dummies [list $finger $px $py]}
            continue
        }
        set group [lindex $pattern [expr {($finger - 1) / 2}]]
        if {$group eq "A" && $py > $middle} {lappend gateA $pad}
        if {$group eq "B" && $py < $middle} {lappend gateB $pad}
    }

    # dummy gates join the outer tail strips in metal1
    foreach dummy $dummies {
        lassign $dummy finger px py
        set sx [lindex $strips [expr {$finger == 0 ? 0 : $fingers}] 0]
        draw::rect m1 [expr {$sx - 0.115}] [expr {$y2 - 0.4}] [expr {$sx + 0.115}] [expr {$py + 0.115}]
        draw::rect m1 [expr {min($sx, $px) - 0.115}] [expr {$py - 0.115}] [expr {max($sx, $px) + 0.115}] [expr {$py + 0.115}]
    }

    # the well is tied to the tail through the ring's upper side
    lassign [draw::ring_side $geometry $origin top] r1 r2 r3 r4
    set ringY [expr {($r2 + $r4) / 2}]
    foreach sx [list [lindex $strips 1 0] [lindex $strips $centreStrip 0] [lindex $strips $last 0]] {
        lappend tailPoints [list $sx $ringY]
    }

    foreach point [concat $tailPoints $drainA $drainB] {draw::via1 {*}$point 0.13 0.16}
    foreach point [concat $gateA $gateB] {draw::via1 {*}$point 0.16 0.13}

    # slots at the centre keep the two sides' stubs alike
    set centre [lindex $strips $centreStrip 0]
    set slot [draw::slot_at [expr {$centre - 2 * $grid}] $offset]
    draw::terminal $inp $slot $gateA
    draw::terminal $folda [expr {$slot + $grid}] $drainA
    draw::terminal $tail [expr {$slot + 2 * $grid}] $tailPoints
    draw::terminal $foldb [expr {$slot + 3 * $grid}] $drainB
    draw::terminal $inn [expr {$slot + 4 * $grid}] $gateB
    for {set k 0} {$k < 5} {incr k} {draw::mark_slots $offset [expr {$slot + $k * $grid}]}
    set ::oa1::pairTop [expr {$oy + $ey2}]
    return [list [expr {$ox + $ex2}] $geometry $origin]
}
