bias_start: start-up from 0 V, currents, references, sleep current, vcmi refresh

* supply ramps in 100 ns, en rises at its end, all nodes from 0 V
vsup vsrc 0 pwl(0 0 100n {vdd})
rsup vsrc vdd 1
ven end 0 pwl(0 0 97n 0 100n {vdd})
ren end en 50

xdut vdd 0 en ib1 ib2 ib3 vcmi vocm bias

* diode loads of OA1 and OA2
vm1 ib1 d1 0
xl1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vm2 ib2 d2 0
xl2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* reference loads
xcm vcmi 0 sky130_fd_pr__cap_mim_m3_1 W=59 L=59 MF=1 m=1
xco vocm 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* S refresh from 12 us: S and its mirror, 7.3 pF each, float 0.25 V either side of vcmi in p2
vp1 p1 0 pulse(0 {vdd} 12u 2n 2n 478n 1u)
vp2 p2 0 pulse(0 {vdd} 12.5u 2n 2n 478n 1u)
vfl fl 0 pulse(0.5 0 13.4u 2n 2n 998n 2u)
xsa sa p1 vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
rsa sa s1 700
xfa s1 p2 fl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xs1 s1 0 sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1 m=1
xsb sb p1 vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
rsb sb s2 700
xfb s2 p2 fl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xs2 s2 0 sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1 m=1

.csparam vdd={vdd}

.control
save vcmi vocm en i(vm1) i(vm2) i(vsup) s1
tran 1n 16u 0 2n

* final values at 10 us
let tfin = 10u
meas tran ib1f find i(vm1) at=10u
meas tran ib2f find i(vm2) at=10u
meas tran vcmif find v(vcmi) at=10u
meas tran vocmf find v(vocm) at=10u
meas tran iddf avg i(vsup) from=9u to=10u
let ten = -1
meas tran ten when v(en)={vdd/2} rise=1

* last exit from the 2% band, from the sampled waveforms so no measure can miss
let tlast = 0
foreach sig i(vm1) i(vm2) v(vcmi) v(vocm)
  meas tran fin find $sig at=10u
  let outside = abs($sig / fin - 1) gt 0.02
  let early = time le 10u
  let tsig = vecmax(outside * early * time)
  let tlast = max(tlast, tsig)
  echo "$sig leaves the band last at $&tsig"
end

if ten gt 0 and tlast gt ten
  let tset = (tlast - ten) * 1e6
  echo "t_settle_us = $&tset"
else
  echo "bias_start: en edge not found"
end
let ib1u = ib1f * 1e6
let ib2u = ib2f * 1e6
let iddu = -iddf * 1e6
echo "ib1_ua = $&ib1u"
echo "ib2_ua = $&ib2u"
echo "vcmi_v = $&vcmif"
echo "vocm_v = $&vocmf"
echo "idd_ua = $&iddu"

* vcmi at the end of p1 against its level before the refresh, last two cycles
let va = -1
let vb = -1
let wa = -1
let wb = -1
meas tran wa find v(vcmi) at=13.995u
meas tran va find v(vcmi) at=14.475u
meas tran wb find v(vcmi) at=14.995u
meas tran vb find v(vcmi) at=15.475u
if va gt 0 and vb gt 0 and wa gt 0 and wb gt 0
  let err = max(abs(va - wa), abs(vb - wb)) * 1e3
  echo "vcmi_refresh_mv = $&err"
else
  echo "bias_start: vcmi refresh not measured"
end

* asleep: en held low, supply current from a transient
alter @ven[pwl] = [ 0 0 10u 0 ]
tran 2n 10u 0 10n
let isl = 1
meas tran isl avg i(vsup) from=8u to=10u
let isln = -isl * 1e9
echo "idd_sleep_na = $&isln"
.endc
.end
