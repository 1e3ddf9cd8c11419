noc: non-overlap, early opening, clock current and stopped current

.param tclk=1u

* supply and inputs
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
vclk clkd 0 pulse(0 {vdd} {tclk} 2n 2n {tclk/2-2n} {tclk})
rclk clkd clk 50
ven end 0 pwl(0 0 300n 0 303n {vdd} 6.2u {vdd} 6.203u 0)
ren end en 50

xdut vdd 0 clk en p1 p1b p1e p1eb p2 p2b p2e p2eb noc

* switch driver loads
xc1 p1 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xc2 p2 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xc3 p1e 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xc4 p2e 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xc5 p1b 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xc6 p2b 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xc7 p1eb 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xc8 p2eb 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

.csparam vdd={vdd}

.control
save p1 p2 p1e p2e p1b p2b p1eb p2eb i(vsup)
tran 0.1n 9u
let lo = 0.1 * vdd
let hi = 0.9 * vdd

* gaps from the falling phase below 10% to the rising phase above 10%
let tp1f = -1
let tp2r = -1
let tp2f = -1
let tp1r = -1
let tp1ef = -1
let tp2ef = -1
meas tran tp1f when v(p1)=lo fall=1 td=3.2u
meas tran tp2r when v(p2)=lo rise=1 td=3.2u
meas tran tp1ef when v(p1e)=lo fall=1 td=3.2u
meas tran tp2f when v(p2)=lo fall=1 td=3.7u
meas tran tp1r when v(p1)=lo rise=1 td=3.7u
meas tran tp2ef when v(p2e)=lo fall=1 td=3.7u

* supply current, 3 us running and 2 us stopped
let irun = 1
let istop = 1
meas tran irun avg i(vsup) from=2u to=5u
meas tran istop avg i(vsup) from=7u to=9u
let p1lo = 1
let p2lo = 1
let p1hi = 0
meas tran p1lo max v(p1) from=7u to=9u
meas tran p2lo max v(p2) from=7u to=9u
meas tran p1hi min v(p1b) from=7u to=9u

let ok = tp1f gt 0 and tp2r gt 0 and tp2f gt 0 and tp1r gt 0 and tp1ef gt 0 and tp2ef gt 0 and irun lt 0
if ok
  let gap12 = (tp2r - tp1f) * 1e9
  let gap21 = (tp1r - tp2f) * 1e9
  let gap1e = (tp2r - tp1ef) * 1e9
  let gap2e = (tp1r - tp2ef) * 1e9
  let nmin = min(gap12, gap21)
  let nmax = max(gap1e, gap2e)
  let nmax = max(nmax, max(gap12, gap21))
  let early = min(tp1f - tp1ef, tp2f - tp2ef) * 1e9
  let idd = -irun * 1e6
  echo "gap_p1_p2_ns = $&gap12"
  echo "gap_p2_p1_ns = $&gap21"
  echo "gap_p1e_p2_ns = $&gap1e"
  echo "gap_p2e_p1_ns = $&gap2e"
  echo "nonoverlap_min_ns = $&nmin"
  echo "nonoverlap_max_ns = $&nmax"
  echo "early_ns = $&early"
  echo "idd_ua = $&idd"
else
  echo "noc: a phase edge was not found"
end
* stopped: phases must sit low and the complements high
if p1lo lt lo and p2lo lt lo and p1hi gt hi
  let istopna = -istop * 1e9
  echo "idd_stop_na = $&istopna"
else
  echo "noc: phases did not stop with en low"
end
.endc
.end
