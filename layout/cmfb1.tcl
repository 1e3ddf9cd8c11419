namespace eval cmfb1 {}

# cmfb1's devices for each row as {kind args...}, its inner nets named cm_*
proc cmfb1::rows {vdd vss p1 p2 rst outp outn vocm vbref cmfb} {
    set p sky130_fd_pr__pfet_01v8
    set pl sky130_fd_pr__pfet_01v8_lvt
    set nl sky130_fd_pr__nfet_01v8_lvt

    # phase inverter, refresh transmission gates and the preset gate, the refresh and preset
    # switches in groups whose shared gates and drains take one stub each
    set rowA [list \
        [list mos $pl 0.42 0.35 1 cm_p1b $p1 $vdd] \
        [list mos $pl 0.42 0.35 1 $vdd $p1 cm_presetb] \
        [list mos $pl 0.42 0.35 1 $vdd $rst cm_presetb] \
        [list mos $p 0.42 0.35 1 $vdd cm_presetb cm_preset] \
        [list mos $pl 2 0.35 1 cm_rop cm_p1b $outp] \
        [list mos $pl 8 0.35 1 $outp cm_presetb cm_pop] \
        [list mos $pl 8 0.35 1 $outn cm_presetb cm_pon] \
        [list mos $pl 2 0.35 1 cm_ron cm_p1b $outn]]
    set rowB [list \
        [list mos $nl 0.42 0.15 1 cm_p1b $p1 $vss] \
        [list mos $nl 0.42 0.15 1 cm_presetb $p1 cm_gatemid] \
        [list mos $nl 0.42 0.15 1 cm_gatemid $rst $vss] \
        [list mos $nl 0.42 0.15 1 cm_preset cm_presetb $vss] \
        [list group \
            [list mos $nl 1 0.15 1 $outp $p1 cm_rop] \
            [list mos $nl 1 0.15 1 $outn $p1 cm_ron] \
            [list mos $nl 1 0.15 1 $cmfb $p1 cm_rcp] \
            [list mos $nl 1 0.15 1 $cmfb $p1 cm_rcn]] \
        [list group \
            [list mos $nl 4 0.15 1 $outp cm_preset cm_pop] \
            [list mos $nl 4 0.15 1 $outn cm_preset cm_pon] \
            [list mos $nl 4 0.15 1 $cmfb cm_preset cm_pcp] \
            [list mos $nl 4 0.15 1 $cmfb cm_preset cm_pcn]] \
        [list group \
            [list mos $nl 1 0.15 1 $vocm $p2 cm_rop] \
            [list mos $nl 1 0.15 1 $vocm $p2 cm_ron] \
            [list mos $nl 1 0.15 1 $vbref $p2 cm_rcp] \
            [list mos $nl 1 0.15 1 $vbref $p2 cm_rcn]] \
        [list group \
            [list mos $nl 4 0.15 1 $vocm $p2 cm_pop] \
            [list mos $nl 4 0.15 1 $vocm $p2 cm_pon] \
            [list mos $nl 4 0.15 1 $vbref $p2 cm_pcp] \
            [list mos $nl 4 0.15 1 $vbref $p2 cm_pcn]]]

    # sense, refresh and preset capacitors
    set rowC [list \
        [list mim 10 10 $cmfb $outp] \
        [list mim 10 10 cm_rcp cm_rop] \
        [list mim 20 20 cm_pcp cm_pop] \
        [list mim 20 20 cm_pcn cm_pon] \
        [list mim 10 10 cm_rcn cm_ron] \
        [list mim 10 10 $cmfb $outn]]
    return [list $rowA $rowB $rowC]
}
