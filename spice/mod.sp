.subckt mod vdd vss vref en p1 p1b p1e p1eb p2 p2b p2e p2eb sense drv rst ib1 ib2 ib3 vcmi vocm bit bitb
+ chop_straight chop_cross chop_straight_b chop_cross_b
xint1 vdd vss en p1 p2 p1e p2e rst rstbar sense offplate refplate ib1 ib3 vcmi vocm x1p x1n x1n x1p cmfb1 cmfb1
+ chop_straight chop_cross chop_straight_b chop_cross_b int1
xint2 vdd vss vref en p1 p1b p1e p1eb p2 p2b p2e p2eb x1p x1n bit rst ib2 vcmi vocm x2p x2n int2
* latches at the rise of p1, so b = 1 when X2 > 0
xquant vdd vss p1 x2p x2n bit bitb cmp

* plate drivers beside the drawn first integrator: drive plate high in p2, offset plate
* high in p1, reference plate at vref b in p1 and vref (1 - b) in p2
* Hold the plates at their p1 levels through reset. Stepped while the summing nodes are
* clamped, they kicked X1 by about 1% of vref at each start of p2.
xinvert rst vss vss vdd vdd rstbar sky130_fd_sc_hd__inv_1
xstep p2 rstbar vss vss vdd vdd step sky130_fd_sc_hd__and2_1
xstepb p2 rstbar vss vss vdd vdd stepb sky130_fd_sc_hd__nand2_1
xdrive vref vss stepb drv refdrv
xoffset vref vss step offplate refdrv
xselect bit step vss vss vdd vdd refsel sky130_fd_sc_hd__xnor2_1
xreference vref vss refsel refplate refdrv
.ends mod
