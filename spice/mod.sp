.subckt mod vdd vss vref en p1 p1b p1e p1eb p2 p2b p2e p2eb sense drv rst ib1 ib2 ib3 vcmi vocm bit bitb
xint1 vdd vss vref en p1 p1b p1e p1eb p2 p2b p2e p2eb sense drv bit rst ib1 ib3 vcmi vocm x1p x1n int1
xint2 vdd vss vref en p1 p1b p1e p1eb p2 p2b p2e p2eb x1p x1n bit rst ib2 vcmi vocm x2p x2n int2
* latches at the rise of p1, so b = 1 when X2 > 0
xquant vdd vss p1 x2p x2n bit bitb cmp
.ends mod
