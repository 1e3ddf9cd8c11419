cmp_hold: the comparator's output holds from shortly after the rise of p1 until the next rise

.param tclk=1u
.param rsource=40k
.param step=-0.4
.csparam vdd={vdd}

* supply through the harness's resistance, clock and enable with real edges
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vclock clocksource 0 pulse(0 {vdd} 0.3u 2n 2n {tclk/2-2n} {tclk})
rclock clocksource clk 100
venable enablesource 0 pwl(0 0 50n 0 52n {vdd})
renable enablesource en 100

* phases with the noc bench's switch driver loads
xphases vdd 0 clk en p1 p1b p1e p1eb p2 p2b p2e p2eb noc
xloadp1 p1 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xloadp2 p2 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xloadp1e p1e 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xloadp2e p2e 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xloadp1b p1b 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xloadp2b p2b 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xloadp1eb p1eb 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xloadp2eb p2eb 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

* X2 takes a decision of either sign in the first evaluation and the level under test in the
* second, then an int2-like step at the start of p2.
* Each half comes through int2's closed-loop output resistance and its load. The level under
* test sweeps the trip point in 0.25 uV steps.
vsign sign 0 1
vtest test 0 0
vprep prep 0 pwl(0 5m 0.8u 5m 0.801u 0)
vstep stepwave 0 pwl(0 0 1.818u 0 1.820u {step} 1.84u {step*0.6} 1.88u {step*0.4} 2.0u {step*0.3})
bdiff d 0 v = v(sign)*v(prep) + v(test) + v(stepwave)
vcm vcm 0 {vdd/2}
einp inps vcm d 0 0.5
einn inns vcm d 0 -0.5
rinp inps inp {rsource}
rinn inns inn {rsource}
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1

* the comparator, loaded by the gates that q drives in the IP (qb drives none)
xcmp vdd 0 p1 inp inn q qb cmp
xinvert q 0 0 vdd vdd qbar sky130_fd_sc_hd__inv_1
xgateupa p2 qbar 0 0 vdd vdd upa sky130_fd_sc_hd__nand2_1
xgateupb p2 q 0 0 vdd vdd upb sky130_fd_sc_hd__nand2_1
xgatedowna p2 q 0 0 vdd vdd downa sky130_fd_sc_hd__and2_1
xgatedownb p2 qbar 0 0 vdd vdd downb sky130_fd_sc_hd__and2_1
xselect q p2 0 0 vdd vdd refsel sky130_fd_sc_hd__xnor2_1
xbuffer q 0 0 vdd vdd bitlogic sky130_fd_sc_hd__buf_2

* the loop benches' numerics, with default reltol, trtol 7, KLU and 20 ns steps
* At these steps the trapezoidal rule can hold the latch at its balance point for a whole
* phase, as a slow-resolving latch would, so the output stage is tried against a decision that
* arrives at the fall of p1.
.option klu

.control
setplot const
save p1 q xcmp.dp xcmp.dn
let half = vdd/2
let levels = 41
let late_changes = 0
let unresolved = 0
let runs = 0
foreach s 1 -1
  alter vsign dc = $s
  let n = 0
  while n lt levels
    let level = (n - 20)*0.25u
    alter vtest dc = level
    tran 20n 2.3u
    let trise = -100
    let tfall = -100
    meas tran trise when v(p1)=$&half rise=2
    meas tran tfall when v(p1)=$&half fall=2
    let tsettled = trise + 30n
    let tdecided = tfall - 5n
    let qdecided = -100
    let qlow = -100
    let qhigh = -100
    let qp2 = -100
    meas tran qdecided find v(q) at=$&tdecided
    meas tran qlow min v(q) from=$&tsettled to=2.29u
    meas tran qhigh max v(q) from=$&tsettled to=2.29u
    meas tran qp2 find v(q) at=2.0u
    let spread = abs(v(xcmp.dp) - v(xcmp.dn))
    let tresolved = 1
    meas tran tresolved when spread=$&half td=$&trise
    setplot const
    if (tran.trise lt 0) or (tran.tfall lt 0) or (tran.qdecided lt -50) or (tran.qp2 lt -50) or (tran.qlow lt -50) or (tran.qhigh lt -50)
      let late_changes = 1000
    end
    * a change is q leaving its rail after the settling time, or a p2 level unlike the decision
    let moved = (tran.qlow lt 0.1*vdd and tran.qhigh gt 0.9*vdd)
    let moved = moved or (tran.qlow gt 0.1*vdd and tran.qlow lt 0.9*vdd)
    let moved = moved or (tran.qhigh gt 0.1*vdd and tran.qhigh lt 0.9*vdd)
    let moved = moved or ((tran.qdecided gt half) ne (tran.qp2 gt half))
    let late_changes = late_changes + moved
    let unresolved = unresolved + (tran.tresolved - tran.trise gt 30n)
    let runs = runs + 1
    destroy all
    let n = n + 1
  end
end
echo "late_changes = $&late_changes"
echo "unresolved = $&unresolved"
echo "runs = $&runs"
.endc
.end
