overload_abort: enable dropped in the middle of a conversion, then a whole conversion
.param cx=2.0p
.param tsupply=0
.param ten=1.45u
.param ven={vdd}
.include $ROOT/benches/harness.sp
* set after the harness, whose defaults they override: enable falls 100 counted cycles into the
* first conversion and rises again just before clock edge 121
.param tdrop=105.45u
.param tagain=121.45u
.csparam tdrop_value={tdrop}
.csparam tagain_value={tagain}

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
echo "cx $&cx_value" > overload.facts
echo "vref $&vref_value" >> overload.facts
echo "vdd $&vdd_value" >> overload.facts
echo "tdrop $&tdrop_value" >> overload.facts
echo "tagain $&tagain_value" >> overload.facts
.endc
.end
