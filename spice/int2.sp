.subckt int2 vdd vss vref en p1 p1b p1e p1eb p2 p2b p2e p2eb x1p x1n b rst ib vcmi vocm outp outn

* amplifier and its common-mode loop
xamp vdd vss en ib suma sumb outp outn cm oa2
xcm vdd vss p1 p2 rst outp outn vocm ib cm cmfb2

* integrating capacitors, top plates on the summing nodes
xcinta suma outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xcintb sumb outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1

* sampling capacitors; half A takes x1n so that int2 adds g2 X1
xcsa topa lefta sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xcsb topb leftb sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
* lvt because the outputs of int1 sit at vocm
xsampa x1n p1 lefta vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsampb x1p p1 leftb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshort lefta p2 leftb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top plates to vcmi in p1 and to the summing nodes in p2, both opening early
xtopresa topa p1e vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopresb topb p1e vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopjoina topa p2e suma vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopjoinb topb p2e sumb vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback capacitors of 0.25 pF on the same top plates
xcrefa topa daca sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mult=1
xcrefb topb dacb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mult=1

* feedback plates: shorted to their mid level in p1, b = 1 sends half A to 0 and half B to vref in p2
xinvert b vss vss vdd vdd bbar sky130_fd_sc_hd__inv_1
xgateupa p2 bbar vss vss vdd vdd upa sky130_fd_sc_hd__nand2_1
xgateupb p2 b vss vss vdd vdd upb sky130_fd_sc_hd__nand2_1
xgatedowna p2 b vss vss vdd vdd downa sky130_fd_sc_hd__and2_1
xgatedownb p2 bbar vss vss vdd vdd downb sky130_fd_sc_hd__and2_1
* lvt pull-ups with their well on vref, because 0.9 V of gate drive barely turns on a standard PMOS
xpulla daca upa vref vref sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpullb dacb upb vref vref sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdropa daca downa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdropb dacb downb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmid daca p1 dacb vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset holds the summing nodes at vcmi and shorts the outputs together, as in int1
xclampa suma rst vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampb sumb rst vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvertreset rst vss vss vdd vdd rstbar sky130_fd_sc_hd__inv_1
xshortn outp rst outn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xshortp outp rstbar outn vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* estimated wire loads
cwsa suma vss 15f
cwsb sumb vss 15f
cwop outp vss 20f
cwon outn vss 20f
cwta topa vss 10f
cwtb topb vss 10f
.ends int2
