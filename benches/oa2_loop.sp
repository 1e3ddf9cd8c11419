oa2 loop gain in the hold (p1) and integrate (p2) configurations

.param ibias = 2.5u
.param vcmi = 0.25
.param vocm = {vdd/2}
.csparam vdd = {vdd}

* cmfb level
* The SC common-mode loop holds cmfb at vbref + (output common mode - vocm) in
* steady state. The bench-only 1 GOhm path follows that level so that .op sees
* the same common-mode balance as the switched circuit.
.subckt cmlevel cmfb ib outp outn vocm
bcm level 0 v = v(ib) + 0.5*(v(outp) + v(outn)) - v(vocm)
rcm cmfb level 1g
.ends

* loop probe
* Each configuration is built twice, with differential voltage injection and with
* differential current injection, and Middlebrook's combination of the two keeps
* the loading on both sides of the break.
.subckt probe s g vinj=0 iinj=0
vinj g m dc 0 ac {vinj}
vmeter m s dc 0
iinj 0 m dc 0 ac {iinj}
.ends

* load of each output
.subckt outload vdd vss outp outn
xwirep outp vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mf=1 m=1
xwiren outn vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mf=1 m=1
* comparator held in precharge, as it sits in p2, for its input capacitance
xcmp vdd vss vss outp outn q qb cmp
xqp q vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1 m=1
xqn qb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1 m=1
.ends

* hold: Cint2, the input pair and 20 fF of wire on each summing node
.subckt hold vdd vaux vss vcmi vocm vinj=0 iinj=0 cminj=0 cmiinj=0
iib vaux ib {ibias}
xamp vdd vss vdd ib ga gb outp outn cmgate oa2
xcm vdd vss vdd vss vss outp outn vocm ib cmfb cmfb2
xpc cmfb cmgate probe vinj={cminj} iinj={cmiinj}
xlevel cmfb ib outp outn vocm cmlevel
xload vaux vss outp outn outload
xpa sa ga probe vinj={vinj} iinj={iinj}
xpb sb gb probe vinj={-vinj} iinj={-iinj}
xinta sa outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 mf=1 m=1
xintb sb outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 mf=1 m=1
xwirea sa vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1 m=1
xwireb sb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1 m=1
rdca sa vcmi 1g
rdcb sb vcmi 1g
.ends

* integrate: Cs2 to int1's shorted outputs and Cref2 to the DAC plate driver
.subckt integrate vdd vaux vss vcmi vocm vdac vinj=0 iinj=0 cminj=0 cmiinj=0
iib vaux ib {ibias}
xamp vdd vss vdd ib ga gb outp outn cmgate oa2
xcm vdd vss vss vdd vss outp outn vocm ib cmfb cmfb2
xpc cmfb cmgate probe vinj={cminj} iinj={cmiinj}
xlevel cmfb ib outp outn vocm cmlevel
xload vaux vss outp outn outload
xpa sa ga probe vinj={vinj} iinj={iinj}
xpb sb gb probe vinj={-vinj} iinj={-iinj}
xinta sa outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 mf=1 m=1
xintb sb outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 mf=1 m=1
xwirea sa vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1 m=1
xwireb sb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1 m=1
xsa sa int1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 mf=1 m=1
xsb sb int1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 mf=1 m=1
xrefa sa daca sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 mf=1 m=1
xrefb sb dacb sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 mf=1 m=1
rint1 int1 vocm 2k
rdaca daca vdac 2k
rdacb dacb vdac 2k
rdca sa vcmi 1g
rdcb sb vcmi 1g
.ends

* supplies and levels
vsupply1 vdd1 0 {vdd}
vsupply2 vdd2 0 {vdd}
vaux vaux 0 {vdd}
vcmi vcmi 0 {vcmi}
vocm vocm 0 {vocm}
vdac vdac 0 {vref/2}

xh1 vdd1 vaux 0 vcmi vocm hold vinj=1
xh2 vaux vaux 0 vcmi vocm hold iinj=1
xi1 vdd2 vaux 0 vcmi vocm vdac integrate vinj=1
xi2 vaux vaux 0 vcmi vocm vdac integrate iinj=1
xh3 vaux vaux 0 vcmi vocm hold cminj=1
xh4 vaux vaux 0 vcmi vocm hold cmiinj=1
xi3 vaux vaux 0 vcmi vocm vdac integrate cminj=1
xi4 vaux vaux 0 vcmi vocm vdac integrate cmiinj=1

.control
* operating point
op
let idd = -i(vsupply2)
let ocm1 = 0.5*(v(xh1.outp) + v(xh1.outn))
let ocm2 = 0.5*(v(xi1.outp) + v(xi1.outn))
let op_values = vector(6)
let op_values[0] = ocm1
let op_values[1] = v(xh1.sa)
let op_values[2] = v(xh1.sb)
let op_values[3] = ocm2
let op_values[4] = v(xi1.sa)
let op_values[5] = v(xi1.sb)
let ocm_err = 1000*max(abs(ocm1 - vdd/2), abs(ocm2 - vdd/2))
let cmfb_off = 1000*(v(xi1.cmfb) - v(xi1.ib))
echo "op: ocm $&ocm1 $&ocm2 cmfb-ib $&cmfb_off mV idd $&idd"

* loop gain
ac dec 40 1 10g
let tv1 = -(v(xh1.sa) - v(xh1.sb))/(v(xh1.ga) - v(xh1.gb))
let ti1 = (i(v.xh2.xpa.vmeter) - i(v.xh2.xpb.vmeter))/(i(v.xh2.xpb.vinj) - i(v.xh2.xpa.vinj))
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -(v(xi1.sa) - v(xi1.sb))/(v(xi1.ga) - v(xi1.gb))
let ti2 = (i(v.xi2.xpa.vmeter) - i(v.xi2.xpb.vmeter))/(i(v.xi2.xpb.vinj) - i(v.xi2.xpa.vinj))
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let gain = (v(xi1.outp) - v(xi1.outn))/(v(xi1.ga) - v(xi1.gb))
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let gaindb = db(gain)

* guarded measures
let ugf1 = 0
let ugf2 = 0
let ph1 = -180
let ph2 = -180
let gain_db = 0
meas ac ugf1 when t1db=0 fall=1
meas ac ugf2 when t2db=0 fall=1
meas ac ph1 find t1ph at=ugf1
meas ac ph2 find t2ph at=ugf2
meas ac gain_db find gaindb at=1
let pm_p1_deg = 180 + ph1
let pm_p2_deg = 180 + ph2
if ugf1 le 0
  let pm_p1_deg = 0
end
if ugf2 le 0
  let pm_p2_deg = 0
end
let pm_deg = pm_p1_deg
if pm_p2_deg lt pm_p1_deg
  let pm_deg = pm_p2_deg
end
echo "ugf: p1 $&ugf1 p2 $&ugf2"

* common-mode loop
let cmtv1 = -v(xh3.cmfb)/v(xh3.cmgate)
let cmti1 = i(v.xh4.xpc.vmeter)/(-i(v.xh4.xpc.vinj))
let cmt1 = (cmtv1*cmti1 - 1)/(cmtv1 + cmti1 + 2)
let cmtv2 = -v(xi3.cmfb)/v(xi3.cmgate)
let cmti2 = i(v.xi4.xpc.vmeter)/(-i(v.xi4.xpc.vinj))
let cmt2 = (cmtv2*cmti2 - 1)/(cmtv2 + cmti2 + 2)
let cmt1db = db(cmt1)
let cmt2db = db(cmt2)
let cmt1ph = 180/pi*cph(cmt1)
let cmt2ph = 180/pi*cph(cmt2)
let cmugf1 = 0
let cmugf2 = 0
let cmph1 = -180
let cmph2 = -180
meas ac cmugf1 when cmt1db=0 cross=last
meas ac cmugf2 when cmt2db=0 cross=last
meas ac cmph1 find cmt1ph at=cmugf1
meas ac cmph2 find cmt2ph at=cmugf2
let cm_pm_p1_deg = 180 + cmph1
let cm_pm_p2_deg = 180 + cmph2
* cph unwraps, so a margin can come out a turn high
if cm_pm_p1_deg gt 180
  let cm_pm_p1_deg = cm_pm_p1_deg - 360
end
if cm_pm_p2_deg gt 180
  let cm_pm_p2_deg = cm_pm_p2_deg - 360
end
if cmugf1 le 0
  let cm_pm_p1_deg = 0
end
if cmugf2 le 0
  let cm_pm_p2_deg = 0
end
let cm_pm_deg = cm_pm_p1_deg
if cm_pm_p2_deg lt cm_pm_p1_deg
  let cm_pm_deg = cm_pm_p2_deg
end

* operating point against a quiet transient
tran 2n 2u
let op_dev = vector(6)
let op_dev[0] = abs(0.5*(v(xh1.outp)[length(time)-1] + v(xh1.outn)[length(time)-1]) - op1.op_values[0])
let op_dev[1] = abs(v(xh1.sa)[length(time)-1] - op1.op_values[1])
let op_dev[2] = abs(v(xh1.sb)[length(time)-1] - op1.op_values[2])
let op_dev[3] = abs(0.5*(v(xi1.outp)[length(time)-1] + v(xi1.outn)[length(time)-1]) - op1.op_values[3])
let op_dev[4] = abs(v(xi1.sa)[length(time)-1] - op1.op_values[4])
let op_dev[5] = abs(v(xi1.sb)[length(time)-1] - op1.op_values[5])
let op_dev_mv = 1000*vecmax(op_dev)
let idd_ua = 1e6*op1.idd
let ocm_err_mv = op1.ocm_err
let pm_deg = ac1.pm_deg
let pm_p1_deg = ac1.pm_p1_deg
let pm_p2_deg = ac1.pm_p2_deg
let gain_db = ac1.gain_db
let cm_pm_deg = ac1.cm_pm_deg
let cm_pm_p1_deg = ac1.cm_pm_p1_deg
let cm_pm_p2_deg = ac1.cm_pm_p2_deg

echo "pm_deg = $&pm_deg"
echo "pm_p1_deg = $&pm_p1_deg"
echo "pm_p2_deg = $&pm_p2_deg"
echo "gain_db = $&gain_db"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_pm_p1_deg = $&cm_pm_p1_deg"
echo "cm_pm_p2_deg = $&cm_pm_p2_deg"
echo "op_dev_mv = $&op_dev_mv"
echo "idd_ua = $&idd_ua"
echo "ocm_err_mv = $&ocm_err_mv"
.endc

.end
