overload_reset: a conversion at 3.0 pF, then one at 1.5 pF
.param cx=1.5p
.param tsupply=0
.param ten=1.45u
.param ven={vdd}
.include $ROOT/benches/harness.sp
* set after the harness, whose defaults they override: enable falls after the first data-ready and
* rises again just before clock edge 281
.param tdrop=270u
.param tagain=281.45u
.param tswap=275u
.csparam tdrop_value={tdrop}
.csparam tagain_value={tagain}

* a second 1.5 pF sensor plate beside the first, driven with it for the first conversion and
* grounded while enable is low, so that the sensor reads 3.0 pF and then 1.5 pF
vswap swapcontrol 0 pwl(0 {vdd} {tswap} {vdd} {tswap+10n} 0)
bswapinverse swapinverse 0 v = {vdd} - v(swapcontrol)
sjoin drv extradrive swapcontrol 0 sensorswitch
sground extradrive 0 swapinverse 0 sensorswitch
.model sensorswitch sw vt={vdd/2} vh=0.1 ron=1 roff=1e12
rextra extradrive extraplate 1k
cextra extraplate sense 1.5p

acode [ddrdy dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] [drdy code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] fromlogic

.tran 20n {tagain+50n+272*tclk} uic
.control
save v(en) v(clk) i(vsupply) v(drdy) v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
rusage time
linearize v(en) v(clk) i(vsupply) v(drdy) v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
set wr_singlescale
set wr_vecnames
wrdata overload.wave v(en) v(clk) i(vsupply) v(drdy) v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "cx_first 3e-12" > overload.facts
echo "cx $&cx_value" >> overload.facts
echo "vref $&vref_value" >> overload.facts
echo "vdd $&vdd_value" >> overload.facts
echo "tdrop $&tdrop_value" >> overload.facts
echo "tagain $&tagain_value" >> overload.facts
.endc
.end
