mean128: 128 counted cycles from reset at one sensor capacitance
.param cx=1.5p
.param tsupply=0
* enable rises just before clock edge 1, reset is released at edge 5
.param ten=1.45u
.param ven={vdd}
.include $ROOT/benches/harness.sp

.tran 20n {ten+50n+132.5*tclk} uic
.control
save v(clk) v(rst_i) v(bit) v(xdut.xmod.x1p) v(xdut.xmod.x1n) i(vsupply)
run
let counted_start = ten_value + 50n + 4*tclk_value
let counted_end = counted_start + 128*tclk_value
meas tran idd_mean avg i(vsupply) from=$&counted_start to=$&counted_end
let idd_ua = -idd_mean*1e6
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
