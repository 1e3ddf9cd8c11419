chop_rest: X1's step a cycle in the drawn int1 with its plates at rest, the chopper held or toggling
.include $ROOT/spice/chopper.sp
.param tclk = 1u
.param trelease = {4.5*tclk}
.param cycles = 16
* 0 holds the chopper straight, 1 holds it crossed, 2 toggles it once a cycle as the logic does
.param mode = 2
.csparam vdd_level = {vdd}
.csparam vref_level = {vref}
.csparam tclk_value = {tclk}
.csparam trelease_value = {trelease}
.csparam cycles_value = {cycles}
.csparam mode_value = {mode}

* supplies, bias currents, and vcmi and vocm behind the bias block's few kOhm
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vcmisource vcmisource 0 0.25
vocmsource vocmsource 0 {vdd/2}
rvcmi vcmisource vcmi 2k
rvocm vocmsource vocm 5k
ibias vdd ib 5u
icm vdd ibcm 2.5u
venable en 0 {vdd}

* clock with real edges, rising at every tclk from tclk/2
vclock clocksource 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rclock clocksource clk 100
xphases vdd 0 clk en p1 p1b p1e p1eb p2 p2b p2e p2eb noc

* the logic's chop bit, toggling just after each falling clock edge or held, through a kit buffer
vchop chopsource 0 pulse({mode == 1 ? vdd : 0} {mode == 0 ? 0 : vdd} {tclk+2n} 1n 1n {tclk-1n} {2*tclk})
xbufchop chopsource 0 0 vdd vdd chop sky130_fd_sc_hd__buf_2
xchopper vdd 0 clk p1 p2 rst chop chop_straight chop_cross chop_straight_b chop_cross_b chopper

* reset released just after the clock edge at trelease, through a kit buffer as from the logic
vreset resetsource 0 pwl(0 {vdd} {trelease+2n} {vdd} {trelease+4n} 0)
xbufrst resetsource 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xinvert rst 0 0 vdd vdd rstbar sky130_fd_sc_hd__inv_1

* plates held at their p1 levels through the drivers' resistance, a sensor of 1.5 pF with its pad
roffplate vref offplate 100
rrefplate refplate 0 100
rdrive drv 0 100
rsensor drv plate 1k
csensor plate sense 1.5p
cpad sense 0 2p

xint1 vdd 0 en p1 p2 p1e p2e rst rstbar sense offplate refplate ib ibcm vcmi vocm x1p x1n x1n x1p cmfb cmfb
+ chop_straight chop_cross chop_straight_b chop_cross_b int1

* int2's sampling capacitors on the outputs, their far plates at vcmi through its switches
xsamplep x1p int2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xsamplen x1n int2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
rint2p int2p vcmi 1k
rint2n int2n vcmi 1k

.control
save v(clk) v(x1p) v(x1n) v(chop_straight) v(chop_cross)
let stop = trelease_value + tclk_value * (cycles_value + 0.5)
tran 2n $&stop uic
linearize v(clk) v(x1p) v(x1n) v(chop_straight) v(chop_cross)
set wr_singlescale
set wr_vecnames
wrdata chop_rest.wave v(clk) v(x1p) v(x1n) v(chop_straight) v(chop_cross)
echo "vdd $&vdd_level" > chop_rest.facts
echo "vref $&vref_level" >> chop_rest.facts
echo "release $&trelease_value" >> chop_rest.facts
echo "cycles $&cycles_value" >> chop_rest.facts
echo "mode $&mode_value" >> chop_rest.facts
.endc
.end
