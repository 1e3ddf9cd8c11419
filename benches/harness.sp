* the IP with its logic, sensor and bench sources; decks set cx, tsupply, ten and ven
.include $ROOT/spice/int1.sp
.include $ROOT/spice/int2.sp
.include $ROOT/spice/mod.sp
.include $ROOT/spice/cdc_a.sp

* XSPICE devices force trtol to 1, xtrtol sets it back; see the README for the runs that chose it
.option xtrtol=7 klu

.param tclk=1u
.csparam cx_value={cx}
.csparam vref_value={vref}
.csparam vdd_value={vdd}
.csparam ten_value={ten}
.csparam tclk_value={tclk}

* supplies and reference through real source impedance, every node starting at 0 V
vsupply supply 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {vdd})
rsupply supply vdd 0.5
vlogic logicsupply 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {vdd})
vreference refsource 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {vref})
rreference refsource vref 2
creference vref 0 100n

* clock with real edges, rising at ten + 50 ns and every tclk before and after
vclock clocksource 0 pulse(0 {vdd} {ten+50n-ceil((ten+50n)/tclk-0.5)*tclk} 2n 2n {tclk/2-2n} {tclk})
rclock clocksource clk 100
venable enablesource 0 pwl(0 0 {ten} 0 {ten+2n} {ven})
renable enablesource en 100

* sensor model: 1 kOhm series, 2 pF pad at the sense node
rsensor drv plate 1k
csensor plate sense {cx}
cpad sense 0 2p

* logic in Icarus, reaching the analog part through kit buffers on their own supply
aclock [clk en bitlogic] [dclk den dbit] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}
alogic [dclk den dbit] [den_a drst_i ddrdy dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] null control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cdc_cosim.vvp"]
aout [den_a drst_i] [enlogic rstlogic] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
xbufen enlogic 0 0 logicsupply logicsupply en_a sky130_fd_sc_hd__buf_2
xbufrst rstlogic 0 0 logicsupply logicsupply rst_i sky130_fd_sc_hd__buf_2
xbufbit bit 0 0 logicsupply logicsupply bitlogic sky130_fd_sc_hd__buf_2

* trim codes at zero
xdut vdd 0 vref clk en_a rst_i drv sense bit 0 0 0 0 0 0 0 0 0 0 0 0 cdc_a
