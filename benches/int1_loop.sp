oa1 loop gain on the drawn int1, hold (p1) and integrate (p2), differential and common-mode loops

* supplies, levels and bias currents, one set per instance
Vsupply1 vdd1 0 {vdd}
Vsupply2 vdd2 0 {vdd}
Vcmisource vcmisource 0 0.25
Vocmsource vocmsource 0 {vdd/2}
* the bias block's outputs are diode and divider nodes of a few kOhm
Rvcmi1 vcmisource vcmi1 2k
Rvcmi2 vcmisource vcmi2 2k
Rvocm1 vocmsource vocm1 5k
Rvocm2 vocmsource vocm2 5k
Ibias1 vdd1 ib1 5u
Ibias2 vdd2 ib2 5u
Icm1 vdd1 ibcm1 2.5u
Icm2 vdd2 ibcm2 2.5u

* the chopper held static in its straight state, with its nmos switches' gates at the
* supply and its pmos switches' gates at 0 V

* hold rst at vcmi, where the summing-node clamps are just off. The summing nodes are inside
* the block, and the clamps' subthreshold current, near 1 GOhm at tt, is their bench-only
* dc path, alike on both halves

* hold configuration, p1 and p1e high
Xhold vdd1 0 vdd1 vdd1 0 vdd1 0 rstlevel1 vdd1 sense1 offplate1 refplate1 ib1 ibcm1 vcmi1 vocm1
+ outp1 outn1 returna1 returnb1 cmout1 cmin1 vdd1 0 0 vdd1 int1
Vrst1 rstlevel1 0 0.25

* integrate configuration, p2 and p2e high, sense joined to half A's summing node
Xint vdd2 0 vdd2 0 vdd2 0 vdd2 rstlevel2 vdd2 sense2 offplate2 refplate2 ib2 ibcm2 vcmi2 vocm2
+ outp2 outn2 returna2 returnb2 cmout2 cmin2 vdd2 0 0 vdd2 int1
Vrst2 rstlevel2 0 0.25

* differential loop broken at the Cint bottom plates, common-mode loop at the cmfb node
Vprobea1 outn1 returna1 dc 0 ac 0
Iprobea1 0 returna1 dc 0 ac 0
Vprobeb1 returnb1 outp1 dc 0 ac 0
Iprobeb1 returnb1 0 dc 0 ac 0
Vprobecm1 cmout1 cmin1 dc 0 ac 0
Iprobecm1 0 cmin1 dc 0 ac 0
Vprobea2 outn2 returna2 dc 0 ac 0
Iprobea2 0 returna2 dc 0 ac 0
Vprobeb2 returnb2 outp2 dc 0 ac 0
Iprobeb2 returnb2 0 dc 0 ac 0
Vprobecm2 cmout2 cmin2 dc 0 ac 0
Iprobecm2 0 cmin2 dc 0 ac 0

* bench-only dc path of the cmfb node to where refresh leaves it, vbref plus the output
* common-mode error
Bcmlevel1 cmlevel1 0 v = v(ibcm1) + 0.5*(v(outp1) + v(outn1)) - v(vocm1)
Rdccm1 cmin1 cmlevel1 1g
Bcmlevel2 cmlevel2 0 v = v(ibcm2) + 0.5*(v(outp2) + v(outn2)) - v(vocm2)
Rdccm2 cmin2 cmlevel2 1g

* int2's sampling capacitors on the outputs in p1, their far plates reset to vcmi
XCsamplep outp1 int2p sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCsamplen outn1 int2n sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
* int2's sampling switches, about 1 kOhm
Rint2p int2p vcmi1 1k
Rint2n int2n vcmi1 1k

* sensor of 2 pF behind 1 kOhm to its drive plate, 2 pF of pad and 0.75 pF of trim bank
* on the sense node, and the drive plates held through the drivers' resistance
Rsensor1 sense1 sensorplate1 1k
Csensor1 sensorplate1 drive1 2p
Cpad1 sense1 0 2p
XCtrim1 sense1 0 sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3 MF=1 m=1
Rsensor2 sense2 sensorplate2 1k
Csensor2 sensorplate2 drive2 2p
Cpad2 sense2 0 2p
XCtrim2 sense2 0 sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3 MF=1 m=1
Vdrive drivesource 0 0
Vvref vrefsource 0 {vref}
Rdrive1 drivesource drive1 100
Rdrive2 vrefsource drive2 100
* offset plate at vref in p1 and 0 in p2, reference plate at vref b and vref (1 - b), b = 0
Roff1 vrefsource offplate1 100
Roff2 drivesource offplate2 100
Rref1 drivesource refplate1 100
Rref2 vrefsource refplate2 100

.control
save v(outp1) v(outn1) v(outp2) v(outn2) v(sense1) v(sense2) v(returna1) v(returna2)
+ v(cmin1) v(cmin2) v(cmout1) v(cmout2) i(vprobea1) i(vprobea2) i(vprobecm1) i(vprobecm2)
+ i(vsupply1) i(vsupply2)
op
let op_cm1 = (v(outp1) + v(outn1)) / 2
let op_cm2 = (v(outp2) + v(outn2)) / 2
let op_diff1 = v(outp1) - v(outn1)
let op_diff2 = v(outp2) - v(outn2)
let op_sense2 = v(sense2)
let idd_p1 = -i(vsupply1) * 1e6
let idd_p2 = -i(vsupply2) * 1e6
echo "out_cm_p1_v = $&op_cm1"
echo "out_cm_p2_v = $&op_cm2"
echo "out_diff_p1_v = $&op_diff1"
echo "out_diff_p2_v = $&op_diff2"
echo "idd_p1_ua = $&idd_p1"
echo "idd_p2_ua = $&idd_p2"

* differential loop, voltage then current injection
alter vprobea1 acmag=1
alter vprobeb1 acmag=1
alter vprobea2 acmag=1
alter vprobeb2 acmag=1
ac dec 40 1 1g
let tv1 = -v(outn1) / v(returna1)
let tv2 = -v(outn2) / v(returna2)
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

* differential margins. A failed measure keeps its preset, so each starts from a failing
* value, and the phase at the crossing is taken within the turn below zero
let ugf1 = -1
let ugf2 = -1
meas ac ugf1 when loopdb1=0 cross=last
meas ac ugf2 when loopdb2=0 cross=last
let pm1 = -999
let pm2 = -999
if ugf1 gt 0
  meas ac lag1 find phase1 at=$&ugf1
  let pm1 = 180 + lag1 - 360 * ceil(lag1 / 360)
end
if ugf2 gt 0
  meas ac lag2 find phase2 at=$&ugf2
  let pm2 = 180 + lag2 - 360 * ceil(lag2 / 360)
end
let pm = pm1
if pm2 lt pm1
  let pm = pm2
end
let ugf1_mhz = ugf1 / 1e6
let ugf2_mhz = ugf2 / 1e6
echo "pm_p1_deg = $&pm1"
echo "pm_p2_deg = $&pm2"
echo "pm_deg = $&pm"
echo "ugf_p1_mhz = $&ugf1_mhz"
echo "ugf_p2_mhz = $&ugf2_mhz"
alter iprobea1 acmag=0
alter iprobeb1 acmag=0
alter iprobea2 acmag=0
alter iprobeb2 acmag=0

* common-mode loop, voltage then current injection
alter vprobecm1 acmag=1
alter vprobecm2 acmag=1
ac dec 40 1 1g
let tvcm1 = -v(cmout1) / v(cmin1)
let tvcm2 = -v(cmout2) / v(cmin2)
alter vprobecm1 acmag=0
alter vprobecm2 acmag=0
alter iprobecm1 acmag=1
alter iprobecm2 acmag=1
ac dec 40 1 1g
let ticm1 = -i(vprobecm1) / (i(vprobecm1) + 1)
let ticm2 = -i(vprobecm2) / (i(vprobecm2) + 1)
let cmloop1 = (ac3.tvcm1 * ticm1 - 1) / (ac3.tvcm1 + ticm1 + 2)
let cmloop2 = (ac3.tvcm2 * ticm2 - 1) / (ac3.tvcm2 + ticm2 + 2)
let cmdb1 = db(cmloop1)
let cmdb2 = db(cmloop2)
let cmphase1 = 180 / pi * cph(cmloop1)
let cmphase2 = 180 / pi * cph(cmloop2)
let cmugf1 = -1
let cmugf2 = -1
meas ac cmugf1 when cmdb1=0 cross=last
meas ac cmugf2 when cmdb2=0 cross=last
let cmpm1 = -999
let cmpm2 = -999
if cmugf1 gt 0
  meas ac cmlag1 find cmphase1 at=$&cmugf1
  let cmpm1 = 180 + cmlag1 - 360 * ceil(cmlag1 / 360)
end
if cmugf2 gt 0
  meas ac cmlag2 find cmphase2 at=$&cmugf2
  let cmpm2 = 180 + cmlag2 - 360 * ceil(cmlag2 / 360)
end
let cmpm = cmpm1
if cmpm2 lt cmpm1
  let cmpm = cmpm2
end
let cmugf1_mhz = cmugf1 / 1e6
let cmugf2_mhz = cmugf2 / 1e6
echo "cm_pm_p1_deg = $&cmpm1"
echo "cm_pm_p2_deg = $&cmpm2"
echo "cm_pm_deg = $&cmpm"
echo "cm_ugf_p1_mhz = $&cmugf1_mhz"
echo "cm_ugf_p2_mhz = $&cmugf2_mhz"

* operating point against a short transient from it
tran 2n 2u
let outcm1 = (v(outp1) + v(outn1)) / 2
let outcm2 = (v(outp2) + v(outn2)) / 2
let diff1 = v(outp1) - v(outn1)
let diff2 = v(outp2) - v(outn2)
meas tran tr_cm1 find outcm1 at=2u
meas tran tr_cm2 find outcm2 at=2u
meas tran tr_diff1 find diff1 at=2u
meas tran tr_diff2 find diff2 at=2u
meas tran tr_sense2 find v(sense2) at=2u
let dev = vector(5)
let dev[0] = abs(tr_cm1 - op1.op_cm1)
let dev[1] = abs(tr_cm2 - op1.op_cm2)
let dev[2] = abs(tr_diff1 - op1.op_diff1)
let dev[3] = abs(tr_diff2 - op1.op_diff2)
let dev[4] = abs(tr_sense2 - op1.op_sense2)
let op_dev = 1000 * vecmax(dev)
echo "op_dev_mv = $&op_dev"
.endc

.end
