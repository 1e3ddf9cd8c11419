mean128: 128 counted cycles from reset at one sensor capacitance
.param cx=1.5p
.param tclk=1u
* enable is raised just before the first clock edge
.param tedge1=2.5u
.param ten={tedge1-50n}
.param tstop={tedge1+132*tclk+0.5*tclk}
.csparam cx_value={cx}
.csparam vref_value={vref}
.csparam vdd_value={vdd}
.csparam tedge1_value={tedge1}
.csparam tclk_value={tclk}

* supplies and reference through real source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vlogic logicsupply 0 {vdd}
vreference refsource 0 {vref}
rreference refsource vref 2
creference vref 0 100n

* clock and enable with real edges
vclock clocksource 0 pulse(0 {vdd} {tedge1-2*tclk-1n} 2n 2n {tclk/2-2n} {tclk})
rclock clocksource clk 100
venable enablesource 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
renable enablesource en 100

* sensor model: 1 kOhm series, 2 pF pad at the sense node
rsensor drv plate 1k
csensor plate sense {cx}
cpad sense 0 2p

* logic in Icarus, reaching the analog part through kit buffers
aclock [clk en bitlogic] [dclk den dbit] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}
alogic [dclk den dbit] [den_a drst_i ddrdy dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] null control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cdc_cosim.vvp"]
aout [den_a drst_i] [enlogic rstlogic] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xbufen enlogic 0 0 logicsupply logicsupply en_a sky130_fd_sc_hd__buf_2
xbufrst rstlogic 0 0 logicsupply logicsupply rst_i sky130_fd_sc_hd__buf_2
xbufbit bit 0 0 logicsupply logicsupply bitlogic sky130_fd_sc_hd__buf_2

xdut vdd 0 vref clk en_a rst_i drv sense bit 0 0 0 0 0 0 0 0 0 0 0 0 cdc_a

.tran 20n {tstop}
.control
save v(clk) v(rst_i) v(bit) v(xdut.xmod.x1p) v(xdut.xmod.x1n) i(vsupply)
run
let t5 = tedge1_value + 4*tclk_value
let t133 = tedge1_value + 132*tclk_value
meas tran idd_avg avg i(vsupply) from=$&t5 to=$&t133
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
linearize v(clk) v(rst_i) v(bit) v(xdut.xmod.x1p) v(xdut.xmod.x1n)
set wr_singlescale
set wr_vecnames
wrdata mean128.wave v(clk) v(rst_i) v(bit) v(xdut.xmod.x1p) v(xdut.xmod.x1n)
echo "cx $&cx_value" > mean128.facts
echo "vref $&vref_value" >> mean128.facts
echo "vdd $&vdd_value" >> mean128.facts
.endc
.end
