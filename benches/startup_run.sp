* the start-up run that startup.sp and startup_timer.sp share, from every node at 0 V
.param cx=1.5p
.param tsupply=1.35u
.param ten=1.45u
.param ven={vdd}
.include $ROOT/benches/harness.sp
* Run at the reference tolerance, not the harness's: the common-mode levels that this bench
* judges to 10 mV moved by 4 mV with the time steps that the logic's edges set at xtrtol = 7
.option xtrtol=1 reltol=1e-4

.tran 10n {ten+12u} uic
.control
save v(en) v(en_a) v(rst_i) v(xdut.ib1) v(xdut.ib2) v(xdut.xmod.x1p) v(xdut.xmod.x1n) v(xdut.xmod.x2p) v(xdut.xmod.x2n) v(xdut.xmod.xint1.suma) v(xdut.xmod.xint1.sumb) v(xdut.vcmi)
run
linearize v(en) v(en_a) v(rst_i) v(xdut.ib1) v(xdut.ib2) v(xdut.xmod.x1p) v(xdut.xmod.x1n) v(xdut.xmod.x2p) v(xdut.xmod.x2n) v(xdut.xmod.xint1.suma) v(xdut.xmod.xint1.sumb) v(xdut.vcmi)
set wr_singlescale
set wr_vecnames
wrdata startup.wave v(en) v(en_a) v(rst_i) v(xdut.ib1) v(xdut.ib2) v(xdut.xmod.x1p) v(xdut.xmod.x1n) v(xdut.xmod.x2p) v(xdut.xmod.x2n) v(xdut.xmod.xint1.suma) v(xdut.xmod.xint1.sumb) v(xdut.vcmi)
echo "vref $&vref_value" > startup.facts
echo "vdd $&vdd_value" >> startup.facts
echo "tclk $&tclk_value" >> startup.facts
.endc
