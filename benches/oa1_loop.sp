oa1 loop gain in the hold (p1) and integrate (p2) configurations

.csparam vdd_level = {vdd}

* supplies and levels; the chopper is held straight
Vsupply1 vdd1 0 {vdd}
Vsupply2 vdd2 0 {vdd}
Vsupply3 vdd3 0 {vdd}
Vlogic vdda 0 {vdd}
Vcmi vcmi 0 0.25
Vocm vocm 0 {vdd/2}
Ibias1 vdda ib1 5u
Ibias2 vdda ib2 5u
Ibias3 vdda ib3 5u
* cmfb1's reference, a replica of the output sinks' density as int1 holds it
Icm vdda ibcm 2.5u
Xreplica ibcm ibcm 0 0 sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold configuration, p1 high
Xamp1 vdd1 0 vdda ib1 suma1 sumb1 outp1 outn1 cmgate1 vdda 0 0 vdda oa1
Xcmfb1 vdda 0 vdda 0 0 outp1 outn1 vocm ibcm cm1 cmfb1
Vprobea1 outn1 feeda1 dc 0 ac 0
Iprobea1 0 feeda1 dc 0 ac 0
Vprobeb1 feedb1 outp1 dc 0 ac 0
Iprobeb1 feedb1 0 dc 0 ac 0
XCinta1 suma1 feeda1 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=8 m=8
XCintb1 sumb1 feedb1 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=8 m=8
Cwirea1 suma1 0 20f
Cwireb1 sumb1 0 20f
XCsamplea1 int2a1 outp1 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
XCsampleb1 int2b1 outn1 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
Vint2a1 int2a1 0 0.25
Vint2b1 int2b1 0 0.25
Cwireouta1 outp1 0 30f
Cwireoutb1 outn1 0 30f
Rdca1 suma1 vcmi 1g
Rdcb1 sumb1 vcmi 1g
* cmfb node rests at vbref plus the output common-mode error once refreshed
Bcmlevel1 cmlevel1 0 v = v(ibcm) + 0.5*(v(outp1) + v(outn1)) - v(vocm)
Rdccm1 cm1 cmlevel1 1g
* common-mode loop broken between cmfb1 and the output sinks' gates
Vcminject1 cmgate1 cmmeet1 dc 0 ac 0
Vcmmeter1 cmmeet1 cm1 dc 0
Icminject1 0 cmmeet1 dc 0 ac 0

* integrate configuration, p2 high, sense node joined
Xamp2 vdd2 0 vdda ib2 suma2 sumb2 outp2 outn2 cmgate2 vdda 0 0 vdda oa1
Xcmfb2 vdda 0 0 vdda 0 outp2 outn2 vocm ibcm cm2 cmfb1
Vprobea2 outn2 feeda2 dc 0 ac 0
Iprobea2 0 feeda2 dc 0 ac 0
Vprobeb2 feedb2 outp2 dc 0 ac 0
Iprobeb2 feedb2 0 dc 0 ac 0
XCinta2 suma2 feeda2 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=8 m=8
XCintb2 sumb2 feedb2 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=8 m=8
Cwirea2 suma2 0 20f
Cwireb2 sumb2 0 20f
Cwireouta2 outp2 0 30f
Cwireoutb2 outn2 0 30f
Rdca2 suma2 vcmi 1g
Rdcb2 sumb2 vcmi 1g
Bcmlevel2 cmlevel2 0 v = v(ibcm) + 0.5*(v(outp2) + v(outn2)) - v(vocm)
Rdccm2 cm2 cmlevel2 1g
Vcminject2 cmgate2 cmmeet2 dc 0 ac 0
Vcmmeter2 cmmeet2 cm2 dc 0
Icminject2 0 cmmeet2 dc 0 ac 0

* sense node of half a and its mirror on half b
Rswitcha suma2 sensea 1k
Rswitchb sumb2 senseb 1k
Rdcsa sensea vcmi 1g
Rdcsb senseb vcmi 1g
Cpada sensea 0 2p
Cpadb senseb 0 2p
Rsensora sensea sensorplatea 1k
Rsensorb senseb sensorplateb 1k
Csensora sensorplatea 0 2p
Csensorb sensorplateb 0 2p
XCoffa sensea platea sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=3 m=3
XCoffb senseb plateb sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=3 m=3
XCrefa sensea platea sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=2 m=2
XCrefb senseb plateb sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=2 m=2
XCtrima sensea 0 sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3 MF=1 m=1
XCtrimb senseb 0 sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3 MF=1 m=1

* plate step of 2.5 pF x 0.4 V per half for a 0.5 V differential output step
Vstepa stepa 0 pulse(0.65 0.25 2u 1n 1n 10u 20u)
Vstepb stepb 0 pulse(0.25 0.65 2u 1n 1n 10u 20u)
Rstepa stepa platea 50
Rstepb stepb plateb 50

* open loop for the dc gain, integrate loads
Xamp3 vdd3 0 vdda ib3 ina3 inb3 outp3 outn3 cm3 vdda 0 0 vdda oa1
Xcmfb3 vdda 0 0 vdda 0 outp3 outn3 vocm ibcm cm3 cmfb1
Vina3 ina3 vcmi dc 0 ac 0.5
Vinb3 inb3 vcmi dc 0 ac 0.5 180
Cwireouta3 outp3 0 30f
Cwireoutb3 outn3 0 30f
Bcmlevel3 cmlevel3 0 v = v(ibcm) + 0.5*(v(outp3) + v(outn3)) - v(vocm)
Rdccm3 cm3 cmlevel3 1g

.control
save v(suma1) v(sumb1) v(outp1) v(outn1) v(feeda1) v(suma2) v(sumb2) v(outp2) v(outn2) v(feeda2)
+ v(outp3) v(outn3) v(cm1) v(cm2) v(ib2) i(vprobea1) i(vprobea2) i(vsupply2)
+ v(cmgate1) v(cmgate2) i(vcmmeter1) i(vcminject1) i(vcmmeter2) i(vcminject2)
op
let idd = -i(vsupply2) * 1e6
let op_cm1 = (v(outp1) + v(outn1)) / 2
let op_cm2 = (v(outp2) + v(outn2)) / 2
let op_suma1 = v(suma1)
let op_sumb1 = v(sumb1)
let op_suma2 = v(suma2)
let op_sumb2 = v(sumb2)
let op_cmfb = v(cm2) - v(ib2)
echo "idd_ua = $&idd"
echo "out_cm_p1_v = $&op_cm1"
echo "out_cm_p2_v = $&op_cm2"
echo "cmfb_offset_v = $&op_cmfb"

* voltage injection
alter vprobea1 acmag=1
alter vprobeb1 acmag=1
alter vprobea2 acmag=1
alter vprobeb2 acmag=1
ac dec 40 1 1g
let tv1 = -v(outn1) / v(feeda1)
let tv2 = -v(outn2) / v(feeda2)
let gain = db(abs(v(outp3) - v(outn3)))
meas ac gain_db find gain at=1
echo "gain_db = $&gain_db"

* current injection
alter vprobea1 acmag=0
alter vprobeb1 acmag=0
alter vprobea2 acmag=0
alter vprobeb2 acmag=0
alter iprobea1 acmag=1
alter iprobeb1 acmag=1
alter iprobea2 acmag=1
alter iprobeb2 acmag=1
ac dec 40 1 1g
let ti1 = -i(vprobea1) / (i(vprobea1) + 1)
let ti2 = -i(vprobea2) / (i(vprobea2) + 1)
let loop1 = (ac1.tv1 * ti1 - 1) / (ac1.tv1 + ti1 + 2)
let loop2 = (ac1.tv2 * ti2 - 1) / (ac1.tv2 + ti2 + 2)
let loopdb1 = db(loop1)
let loopdb2 = db(loop2)
let phase1 = 180 / pi * cph(loop1)
let phase2 = 180 / pi * cph(loop2)
let ugf1 = -1
let ugf2 = -1
meas ac ugf1 when loopdb1=0 cross=last
meas ac ugf2 when loopdb2=0 cross=last
let pm1 = -999
let pm2 = -999
if ugf1 gt 0
  meas ac lag1 find phase1 at=$&ugf1
  let pm1 = 180 + lag1
end
if ugf2 gt 0
  meas ac lag2 find phase2 at=$&ugf2
  let pm2 = 180 + lag2
end
let pm = pm1
if pm2 lt pm1
  let pm = pm2
end
let ugf1_mhz = ugf1 / 1e6
let ugf2_mhz = ugf2 / 1e6
echo "pm_p1_deg = $&pm1"
echo "pm_p2_deg = $&pm2"
echo "ugf_p1_mhz = $&ugf1_mhz"
echo "ugf_p2_mhz = $&ugf2_mhz"
echo "pm_deg = $&pm"

* common-mode loop, voltage then current injection
alter iprobea1 acmag=0
alter iprobeb1 acmag=0
alter iprobea2 acmag=0
alter iprobeb2 acmag=0
alter vcminject1 acmag=1
alter vcminject2 acmag=1
ac dec 40 1 1g
let cmtv1 = -v(cm1) / v(cmgate1)
let cmtv2 = -v(cm2) / v(cmgate2)
alter vcminject1 acmag=0
alter vcminject2 acmag=0
alter icminject1 acmag=1
alter icminject2 acmag=1
ac dec 40 1 1g
let cmti1 = i(vcmmeter1) / (-i(vcminject1))
let cmti2 = i(vcmmeter2) / (-i(vcminject2))
let cmloop1 = (ac3.cmtv1 * cmti1 - 1) / (ac3.cmtv1 + cmti1 + 2)
let cmloop2 = (ac3.cmtv2 * cmti2 - 1) / (ac3.cmtv2 + cmti2 + 2)
let cmloopdb1 = db(cmloop1)
let cmloopdb2 = db(cmloop2)
let cmphase1 = 180 / pi * cph(cmloop1)
let cmphase2 = 180 / pi * cph(cmloop2)
let cmugf1 = -1
let cmugf2 = -1
meas ac cmugf1 when cmloopdb1=0 cross=last
meas ac cmugf2 when cmloopdb2=0 cross=last
let cmpm1 = -999
let cmpm2 = -999
if cmugf1 gt 0
  meas ac cmlag1 find cmphase1 at=$&cmugf1
  let cmpm1 = 180 + cmlag1
end
if cmugf2 gt 0
  meas ac cmlag2 find cmphase2 at=$&cmugf2
  let cmpm2 = 180 + cmlag2
end
* cph unwraps, so a margin can come out a turn high
if cmpm1 gt 180
  let cmpm1 = cmpm1 - 360
end
if cmpm2 gt 180
  let cmpm2 = cmpm2 - 360
end
let cmpm = cmpm1
if cmpm2 lt cmpm1
  let cmpm = cmpm2
end
let cmugf1_mhz = cmugf1 / 1e6
let cmugf2_mhz = cmugf2 / 1e6
echo "cm_pm_p1_deg = $&cmpm1"
echo "cm_pm_p2_deg = $&cmpm2"
echo "cm_ugf_p1_mhz = $&cmugf1_mhz"
echo "cm_ugf_p2_mhz = $&cmugf2_mhz"
echo "cm_pm_deg = $&cmpm"

* operating point against a transient, then a plate step
tran 1n 4u
let outcm1 = (v(outp1) + v(outn1)) / 2
let outcm2 = (v(outp2) + v(outn2)) / 2
let diff2 = v(outp2) - v(outn2)
meas tran tr_cm1 find outcm1 at=1.9u
meas tran tr_cm2 find outcm2 at=1.9u
meas tran tr_suma1 find v(suma1) at=1.9u
meas tran tr_sumb1 find v(sumb1) at=1.9u
meas tran tr_suma2 find v(suma2) at=1.9u
meas tran tr_sumb2 find v(sumb2) at=1.9u
let dev = vector(6)
let dev[0] = abs(tr_cm1 - op1.op_cm1)
let dev[1] = abs(tr_cm2 - op1.op_cm2)
let dev[2] = abs(tr_suma1 - op1.op_suma1)
let dev[3] = abs(tr_sumb1 - op1.op_sumb1)
let dev[4] = abs(tr_suma2 - op1.op_suma2)
let dev[5] = abs(tr_sumb2 - op1.op_sumb2)
let op_dev = 1000 * vecmax(dev)
echo "op_dev_mv = $&op_dev"
meas tran before find diff2 at=1.99u
meas tran after find diff2 at=4u
let band = 0.0005 * abs(after - before)
let error = abs(diff2 - after)
meas tran last_out when error=$&band cross=last
let settle = (last_out - 2u) * 1e9
echo "settle_ns = $&settle"
let step_size = after - before
echo "step_v = $&step_size"
let level20 = before + 0.2 * step_size
let level80 = before + 0.8 * step_size
meas tran t20 when diff2=$&level20 cross=last
meas tran t80 when diff2=$&level80 cross=last
let slew = 0.6 * abs(step_size) / (t80 - t20) / 1e6
echo "slew_v_per_us = $&slew"
.endc

.end
