comparator delay, offset, hysteresis and supply current at 1 MHz

.param period = 1u
.param t0 = 10n
.param vramp = 30m
.param nramp = 120
.param tup = {t0 + 1n + 7.5*period}
.param ttop = {tup + nramp*period}
.param tdown = {ttop + nramp*period}
.csparam vdd = {vdd}
.csparam period = {period}
.csparam t0 = {t0}
.csparam nramp = {nramp}

vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* clock with real edges through 1 kOhm
vclk clks 0 pulse(0 {vdd} {t0} 2n 2n 478n {period})
rclk clks clk 1k

* differential input
* Cycles 0 to 5 alternate -1 mV and +1 mV, so q toggles at every decision. The
* ramps then run 0.5 mV a cycle up and down, with samples half a step off the
* top so that both directions see the same input levels.
vdiff d 0 pwl(0 -1m
+ {t0 + 0.6*period} -1m {t0 + 0.6*period + 1n} 1m
+ {t0 + 1.6*period} 1m {t0 + 1.6*period + 1n} -1m
+ {t0 + 2.6*period} -1m {t0 + 2.6*period + 1n} 1m
+ {t0 + 3.6*period} 1m {t0 + 3.6*period + 1n} -1m
+ {t0 + 4.6*period} -1m {t0 + 4.6*period + 1n} 1m
+ {t0 + 5.6*period} 1m {t0 + 5.6*period + 1n} {-vramp}
+ {tup} {-vramp} {ttop} {vramp} {tdown} {-vramp})
einp inps vcm d 0 0.5
einn inns vcm d 0 -0.5
rinp inps inp 1k
rinn inns inn 1k

* tighten reltol so that a 1 mV imbalance is not lost to the time step during
* regeneration; at the default a slow-corner latch follows its own last state
.option reltol=1e-4

xcmp vdd 0 clk inp inn q qb cmp

* logic gate load on each output
xloadq q 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1 m=1
xloadqb qb 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1 m=1

.control
let vhalf = vdd/2
let tstop = t0 + (2*nramp + 10)*period
tran 1n $&tstop

* delay at 1 mV of each sign
let delay_up = 1
let delay_down = 1
meas tran delay_up trig v(clk) val=$&vhalf rise=2 targ v(q) val=$&vhalf td=1u rise=1
meas tran delay_down trig v(clk) val=$&vhalf rise=3 targ v(q) val=$&vhalf td=2u fall=1
let delay_ns = 1e9*delay_up
if delay_down gt delay_up
  let delay_ns = 1e9*delay_down
end
if (delay_up le 0) or (delay_down le 0)
  let delay_ns = 1000
end

* supply current over the ramps
let iavg = 0
let tstart = t0 + 8*period
let tend = t0 + (8 + 2*nramp)*period
meas tran iavg avg i(vsupply) from=$&tstart to=$&tend
let idd_ua = -1e6*iavg
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"

* trip points, from q in the middle of each evaluation
linearize q d
let step = time[1] - time[0]
let trip_up = 1
let trip_down = 1
let previous = 0
let k = 8
while k lt 8 + 2*nramp
  let sample = floor((t0 + k*period + 300n)/step + 0.5)
  let edge = floor((t0 + k*period + 1n)/step + 0.5)
  let decision = v(q)[sample] gt vhalf
  if k lt 8 + nramp
    if decision and (trip_up eq 1) and (k gt 8)
      let trip_up = 0.5*(v(d)[edge] + previous)
    end
  else
    if (decision eq 0) and (trip_down eq 1) and (k gt 8 + nramp)
      let trip_down = 0.5*(v(d)[edge] + previous)
    end
  end
  let previous = v(d)[edge]
  let k = k + 1
end
let offset_mv = 1000*(trip_up + trip_down)/2
let hyst_mv = 1000*(trip_up - trip_down)/2
if (trip_up eq 1) or (trip_down eq 1)
  let offset_mv = 1000
  let hyst_mv = 1000
end

echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
.endc

.end
