* the IP with its logic, sensor and bench sources; decks set cx, tsupply, ten and ven, and may set
* trim_offset, trim_gain, tedge, tdrop and tagain
.include $ROOT/spice/int2.sp
.include $ROOT/spice/chopper.sp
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

* clock with real edges, rising at ten + tedge and every tclk before and after; a deck may set
* tedge after including this file
.param tedge=50n
vclock clocksource 0 pulse(0 {vdd} {ten+tedge-ceil((ten+tedge)/tclk-0.5)*tclk} 2n 2n {tclk/2-2n} {tclk})
rclock clocksource clk 100
* enable may fall at tdrop and rise again at tagain, both past any run unless a deck sets them
* after including this file
.param tdrop=1
.param tagain=2
venable enablesource 0 pwl(0 0 {ten} 0 {ten+2n} {ven} {tdrop} {ven} {tdrop+2n} 0 {tagain} 0 {tagain+2n} {ven})
renable enablesource en 100

* sensor model: 1 kOhm series, 2 pF pad at the sense node
rsensor drv plate 1k
csensor plate sense {cx}
cpad sense 0 2p

* logic in Icarus, reaching the analog part through kit buffers on their own supply
aclock [clk en bitlogic chopenlogic] [dclk den dbit dchop_en] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}
alogic [dclk den dbit dchop_en] [den_a drst_i ddrdy dchop dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] null control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cdc_cosim.vvp"]
aout [den_a drst_i dchop] [enlogic rstlogic choplogic] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
xbufen enlogic 0 0 logicsupply logicsupply en_a sky130_fd_sc_hd__buf_2
xbufrst rstlogic 0 0 logicsupply logicsupply rst_i sky130_fd_sc_hd__buf_2
xbufchop choplogic 0 0 logicsupply logicsupply chop sky130_fd_sc_hd__buf_2
xbufbit bit 0 0 logicsupply logicsupply bitlogic sky130_fd_sc_hd__buf_2

* register bit chop_en, high unless a deck sets it
.param chop_en=1
vchopen chopenlevel 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {chop_en ? vdd : 0})
xbufchopen chopenlevel 0 0 logicsupply logicsupply chopenlogic sky130_fd_sc_hd__buf_2

* trim codes in bank units, zero unless a deck sets them
* A positive trim_offset adds offset units to Coff, a positive trim_gain adds gain units to Cref,
* and each code saturates at its bank's range.
.param trim_offset=0
.param trim_gain=0
.param offset_size={min(abs(trim_offset), 63)}
.param gain_size={min(abs(trim_gain), 15)}

* register bits through kit buffers, rising with the logic supply
voffset6 offsetlevel6 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {trim_offset < 0 ? vdd : 0})
voffset5 offsetlevel5 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {vdd*(floor(offset_size/32) - 2*floor(offset_size/64))})
voffset4 offsetlevel4 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {vdd*(floor(offset_size/16) - 2*floor(offset_size/32))})
voffset3 offsetlevel3 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {vdd*(floor(offset_size/8) - 2*floor(offset_size/16))})
voffset2 offsetlevel2 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {vdd*(floor(offset_size/4) - 2*floor(offset_size/8))})
voffset1 offsetlevel1 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {vdd*(floor(offset_size/2) - 2*floor(offset_size/4))})
voffset0 offsetlevel0 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {vdd*(floor(offset_size/1) - 2*floor(offset_size/2))})
vgain4 gainlevel4 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {trim_gain < 0 ? vdd : 0})
vgain3 gainlevel3 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {vdd*(floor(gain_size/8) - 2*floor(gain_size/16))})
vgain2 gainlevel2 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {vdd*(floor(gain_size/4) - 2*floor(gain_size/8))})
vgain1 gainlevel1 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {vdd*(floor(gain_size/2) - 2*floor(gain_size/4))})
vgain0 gainlevel0 0 pwl(0 0 {tsupply+10n} 0 {tsupply+110n} {vdd*(floor(gain_size/1) - 2*floor(gain_size/2))})
xbufoffset6 offsetlevel6 0 0 logicsupply logicsupply trim_off6 sky130_fd_sc_hd__buf_2
xbufoffset5 offsetlevel5 0 0 logicsupply logicsupply trim_off5 sky130_fd_sc_hd__buf_2
xbufoffset4 offsetlevel4 0 0 logicsupply logicsupply trim_off4 sky130_fd_sc_hd__buf_2
xbufoffset3 offsetlevel3 0 0 logicsupply logicsupply trim_off3 sky130_fd_sc_hd__buf_2
xbufoffset2 offsetlevel2 0 0 logicsupply logicsupply trim_off2 sky130_fd_sc_hd__buf_2
xbufoffset1 offsetlevel1 0 0 logicsupply logicsupply trim_off1 sky130_fd_sc_hd__buf_2
xbufoffset0 offsetlevel0 0 0 logicsupply logicsupply trim_off0 sky130_fd_sc_hd__buf_2
xbufgain4 gainlevel4 0 0 logicsupply logicsupply trim_gain4 sky130_fd_sc_hd__buf_2
xbufgain3 gainlevel3 0 0 logicsupply logicsupply trim_gain3 sky130_fd_sc_hd__buf_2
xbufgain2 gainlevel2 0 0 logicsupply logicsupply trim_gain2 sky130_fd_sc_hd__buf_2
xbufgain1 gainlevel1 0 0 logicsupply logicsupply trim_gain1 sky130_fd_sc_hd__buf_2
xbufgain0 gainlevel0 0 0 logicsupply logicsupply trim_gain0 sky130_fd_sc_hd__buf_2

xdut vdd 0 vref clk en_a rst_i chop drv sense bit trim_off6 trim_off5 trim_off4 trim_off3 trim_off2 trim_off1 trim_off0
+ trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0 cdc_a
