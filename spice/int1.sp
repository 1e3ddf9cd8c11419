.subckt int1 vdd vss en p1 p2 p1e p2e rst rstbar sense offplate refplate ib ibcm vcmi vocm outp outn returna returnb cmfb_out cmfb_in
+ chop_straight chop_cross chop_straight_b chop_cross_b

* amplifier and its common-mode loop
* the common-mode loop closes through cmfb_out and cmfb_in, joined one level up,
* so that the loop benches can break it on the drawn block
xamp vdd vss en ib suma sumb outp outn cmfb_in chop_straight chop_cross chop_straight_b chop_cross_b oa1
xcm vdd vss p1 p2 rst outp outn vocm ibcm cmfb_out cmfb1

* cmfb1's reference from a replica of OA1's bias diode at its current density, fed from
* its own bias output, so that the refresh charge never lands on OA1's master bias node
xreplica ibcm ibcm vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* every array unit is drawn at 15.32 um, where the kit's model gives 478.6 fF and the
* extraction adds 21.4 fF between the plates from the top-plate contact, 0.5 pF in all
* integrating capacitors, 8 units a half, top plates on the summing nodes; the bottom
* plates come out on returna and returnb, which the level above joins to outn and outp
xcinta1 suma returna sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcinta2 suma returna sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcinta3 suma returna sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcinta4 suma returna sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcinta5 suma returna sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcinta6 suma returna sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcinta7 suma returna sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcinta8 suma returna sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcintb1 sumb returnb sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcintb2 sumb returnb sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcintb3 sumb returnb sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcintb4 sumb returnb sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcintb5 sumb returnb sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcintb6 sumb returnb sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcintb7 sumb returnb sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcintb8 sumb returnb sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1

* sense node switches, half A and its mirror on half B
* W=4 gives about 1 kOhm at vcmi at slow
xresa sense p1e vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xjoina sense p2e suma vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xresb mirror p1e vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xjoinb mirror p2e sumb vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* offset and reference capacitors on half A
xcoff1 sense offplate sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcoff2 sense offplate sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcoff3 sense offplate sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcref1 sense refplate sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcref2 sense refplate sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1

* half B holds its matching capacitors still
xcrefb1 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcrefb2 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcbal1 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcbal2 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcbal3 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1

* replica of pad and mean sensor, outside the matched array
xreplica1 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xreplica2 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xreplica3 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xreplica4 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xreplica5 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xreplica6 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xreplica7 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1

* reset holds the summing nodes at vcmi and shorts the outputs together, so Cint holds
* vocm - vcmi at X1 = 0 while cmfb1 keeps the output common mode; clamping each output to
* vocm instead would pour OA1's common-mode current into the bias block's vocm
xclampa suma rst vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampb sumb rst vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide lvt pair, because OA1 drives up to its 17.5 uA output current into the short
xshortn outp rst outn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xshortp outp rstbar outn vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends int1
