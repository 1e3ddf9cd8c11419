convert: a full conversion from enable to data-ready and sleep, at one sensor capacitance
.param cx=1.5p
.param tsupply=0
* enable rises just before clock edge 1, data-ready comes at edge 261
.param ten=1.45u
.param ven={vdd}
.include $ROOT/benches/harness.sp

* code and data-ready as levels, read after the run
acode [ddrdy dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [drdy code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] fromlogic

* 12 us of sleep after data-ready, for the supply current 10 us after it
.tran 20n {ten+50n+272*tclk} uic
.control
save v(en) v(clk) v(rst_i) v(bit) v(xdut.xmod.x1p) v(xdut.xmod.x1n) i(vsupply) v(drdy) v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
rusage time
linearize v(en) v(clk) v(rst_i) v(bit) v(xdut.xmod.x1p) v(xdut.xmod.x1n) i(vsupply) v(drdy) v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
set wr_singlescale
set wr_vecnames
wrdata convert.wave v(en) v(clk) v(rst_i) v(bit) v(xdut.xmod.x1p) v(xdut.xmod.x1n) i(vsupply) v(drdy) v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "cx $&cx_value" > convert.facts
echo "vref $&vref_value" >> convert.facts
echo "vdd $&vdd_value" >> convert.facts
.endc
.end
