v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable gates the clock at the input,
so nothing toggles asleep} 475 655 0 0 0.2 0.2 {}
T {enb next to the output:
clk toggling asleep charges no node twice} 600 1465 0 0 0.2 0.2 {}
T {0.2 pF loads} 1720 465 0 0 0.2 0.2 {}
T {L=1.5 chain:
the early copy opens a few ns ahead} 2100 465 0 0 0.2 0.2 {}
T {drives
the 0.4 pF switch load} 3740 465 0 0 0.2 0.2 {}
T {feedback chain
sets the non-overlap} 4080 465 0 0 0.2 0.2 {}
T {0.2 pF loads} 2260 1465 0 0 0.2 0.2 {}
T {L=1.5 chain:
the early copy opens a few ns ahead} 2640 1465 0 0 0.2 0.2 {}
T {drives
the 0.4 pF switch load} 4280 1465 0 0 0.2 0.2 {}
T {feedback chain
sets the non-overlap} 4620 1465 0 0 0.2 0.2 {}
N 0 0 6000 0 {lab=vdd}
N 0 760 6000 760 {lab=vss}
N 320 110 420 110 {lab=vdd}
N 320 80 320 0 {lab=vdd}
N 620 110 720 110 {lab=vdd}
N 620 80 620 0 {lab=vdd}
N 920 110 1020 110 {lab=vdd}
N 920 80 920 0 {lab=vdd}
N 320 420 420 420 {lab=vss}
N 320 540 420 540 {lab=vss}
N 320 660 420 660 {lab=vss}
N 320 140 320 180 {lab=n1}
N 620 140 620 180 {lab=n1}
N 920 140 920 180 {lab=n1}
N 320 180 620 180 {lab=n1}
N 620 180 920 180 {lab=n1}
N 320 180 320 390 {lab=n1}
N 320 450 320 510 {lab=n1_n0}
N 320 570 320 630 {lab=n1_n1}
N 320 690 320 760 {lab=vss}
N 280 110 280 420 {lab=en}
N 280 265 250 265 {lab=en}
N 0 540 280 540 {lab=clk}
N 280 660 260 660 {lab=fb2}
N 580 110 560 110 {lab=clk}
N 880 110 860 110 {lab=fb2}
N 1180 110 1280 110 {lab=vdd}
N 1180 420 1280 420 {lab=vss}
N 1180 80 1180 0 {lab=vdd}
N 1180 450 1180 760 {lab=vss}
N 1140 110 1140 420 {lab=n1}
N 1180 140 1180 390 {lab=e1}
N 320 265 1140 265 {lab=n1}
N 1440 110 1540 110 {lab=vdd}
N 1440 420 1540 420 {lab=vss}
N 1440 80 1440 0 {lab=vdd}
N 1440 450 1440 760 {lab=vss}
N 1400 110 1400 420 {lab=e1}
N 1440 140 1440 390 {lab=p1eb}
N 1180 265 1400 265 {lab=e1}
N 1700 110 1800 110 {lab=vdd}
N 1700 420 1800 420 {lab=vss}
N 1700 80 1700 0 {lab=vdd}
N 1700 450 1700 760 {lab=vss}
N 1660 110 1660 420 {lab=p1eb}
N 1700 140 1700 390 {lab=p1e}
N 1440 265 1660 265 {lab=p1eb}
N 1550 265 1550 325 {lab=p1eb}
N 1550 325 1580 325 {lab=p1eb}
N 1700 265 1760 265 {lab=p1e}
N 2000 265 1970 265 {lab=e1}
N 2080 110 2180 110 {lab=vdd}
N 2080 420 2180 420 {lab=vss}
N 2080 80 2080 0 {lab=vdd}
N 2080 450 2080 760 {lab=vss}
N 2040 110 2040 420 {lab=e1}
N 2080 140 2080 390 {lab=d1_0}
N 2000 265 2040 265 {lab=e1}
N 2340 110 2440 110 {lab=vdd}
N 2340 420 2440 420 {lab=vss}
N 2340 80 2340 0 {lab=vdd}
N 2340 450 2340 760 {lab=vss}
N 2300 110 2300 420 {lab=d1_0}
N 2340 140 2340 390 {lab=d1_1}
N 2080 265 2300 265 {lab=d1_0}
N 2600 110 2700 110 {lab=vdd}
N 2600 420 2700 420 {lab=vss}
N 2600 80 2600 0 {lab=vdd}
N 2600 450 2600 760 {lab=vss}
N 2560 110 2560 420 {lab=d1_1}
N 2600 140 2600 390 {lab=n1_del}
N 2340 265 2560 265 {lab=d1_1}
N 2900 110 3000 110 {lab=vdd}
N 2900 80 2900 0 {lab=vdd}
N 3200 110 3300 110 {lab=vdd}
N 3200 80 3200 0 {lab=vdd}
N 2900 420 3000 420 {lab=vss}
N 2900 540 3000 540 {lab=vss}
N 2900 140 2900 180 {lab=q1}
N 3200 140 3200 180 {lab=q1}
N 2900 180 3200 180 {lab=q1}
N 2900 180 2900 390 {lab=q1}
N 2900 450 2900 510 {lab=q1_n0}
N 2900 570 2900 760 {lab=vss}
N 2860 110 2860 420 {lab=n1}
N 2860 110 2840 110 {lab=n1}
N 2600 265 2800 265 {lab=n1_del}
N 2800 265 2800 540 {lab=n1_del}
N 2800 540 2860 540 {lab=n1_del}
N 3160 110 3140 110 {lab=n1_del}
N 3460 110 3560 110 {lab=vdd}
N 3460 420 3560 420 {lab=vss}
N 3460 80 3460 0 {lab=vdd}
N 3460 450 3460 760 {lab=vss}
N 3420 110 3420 420 {lab=q1}
N 3460 140 3460 390 {lab=p1b}
N 2900 265 3420 265 {lab=q1}
N 3720 110 3820 110 {lab=vdd}
N 3720 420 3820 420 {lab=vss}
N 3720 80 3720 0 {lab=vdd}
N 3720 450 3720 760 {lab=vss}
N 3680 110 3680 420 {lab=p1b}
N 3720 140 3720 390 {lab=p1}
N 3460 265 3680 265 {lab=p1b}
N 3570 265 3570 325 {lab=p1b}
N 3570 325 3600 325 {lab=p1b}
N 4060 110 4160 110 {lab=vdd}
N 4060 420 4160 420 {lab=vss}
N 4060 80 4060 0 {lab=vdd}
N 4060 450 4060 760 {lab=vss}
N 4020 110 4020 420 {lab=p1}
N 4060 140 4060 390 {lab=f1_0}
N 3720 265 4020 265 {lab=p1}
N 4320 110 4420 110 {lab=vdd}
N 4320 420 4420 420 {lab=vss}
N 4320 80 4320 0 {lab=vdd}
N 4320 450 4320 760 {lab=vss}
N 4280 110 4280 420 {lab=f1_0}
N 4320 140 4320 390 {lab=f1_1}
N 4060 265 4280 265 {lab=f1_0}
N 4580 110 4680 110 {lab=vdd}
N 4580 420 4680 420 {lab=vss}
N 4580 80 4580 0 {lab=vdd}
N 4580 450 4580 760 {lab=vss}
N 4540 110 4540 420 {lab=f1_1}
N 4580 140 4580 390 {lab=f1_2}
N 4320 265 4540 265 {lab=f1_1}
N 4840 110 4940 110 {lab=vdd}
N 4840 420 4940 420 {lab=vss}
N 4840 80 4840 0 {lab=vdd}
N 4840 450 4840 760 {lab=vss}
N 4800 110 4800 420 {lab=f1_2}
N 4840 140 4840 390 {lab=f1_3}
N 4580 265 4800 265 {lab=f1_2}
N 5100 110 5200 110 {lab=vdd}
N 5100 420 5200 420 {lab=vss}
N 5100 80 5100 0 {lab=vdd}
N 5100 450 5100 760 {lab=vss}
N 5060 110 5060 420 {lab=f1_3}
N 5100 140 5100 390 {lab=fb1}
N 4840 265 5060 265 {lab=f1_3}
N 3760 265 3760 325 {lab=p1}
N 3760 325 3790 325 {lab=p1}
N 5100 265 5140 265 {lab=fb1}
N 0 1000 6000 1000 {lab=vdd}
N 0 1760 6000 1760 {lab=vss}
N 220 1110 320 1110 {lab=vdd}
N 220 1420 320 1420 {lab=vss}
N 220 1080 220 1000 {lab=vdd}
N 220 1450 220 1760 {lab=vss}
N 180 1110 180 1420 {lab=en}
N 220 1140 220 1390 {lab=enb}
N 0 1265 180 1265 {lab=en}
N 580 1110 680 1110 {lab=vdd}
N 580 1250 680 1250 {lab=vdd}
N 580 1420 680 1420 {lab=vss}
N 900 1420 1000 1420 {lab=vss}
N 580 1080 580 1000 {lab=vdd}
N 580 1140 580 1220 {lab=c2_p0}
N 580 1280 580 1390 {lab=c2}
N 900 1390 900 1350 {lab=c2}
N 900 1350 580 1350 {lab=c2}
N 580 1450 580 1760 {lab=vss}
N 900 1450 900 1760 {lab=vss}
N 540 1110 520 1110 {lab=clk}
N 540 1420 520 1420 {lab=clk}
N 860 1420 840 1420 {lab=enb}
N 220 1265 280 1265 {lab=enb}
N 280 1265 280 1250 {lab=enb}
N 280 1250 540 1250 {lab=enb}
N 1160 1110 1260 1110 {lab=vdd}
N 1160 1080 1160 1000 {lab=vdd}
N 1460 1110 1560 1110 {lab=vdd}
N 1460 1080 1460 1000 {lab=vdd}
N 1160 1420 1260 1420 {lab=vss}
N 1160 1540 1260 1540 {lab=vss}
N 1160 1140 1160 1180 {lab=n2}
N 1460 1140 1460 1180 {lab=n2}
N 1160 1180 1460 1180 {lab=n2}
N 1160 1180 1160 1390 {lab=n2}
N 1160 1450 1160 1510 {lab=n2_n0}
N 1160 1570 1160 1760 {lab=vss}
N 1120 1110 1120 1420 {lab=c2}
N 580 1310 1120 1310 {lab=c2}
N 1120 1540 1100 1540 {lab=fb1}
N 1420 1110 1400 1110 {lab=fb1}
N 1720 1110 1820 1110 {lab=vdd}
N 1720 1420 1820 1420 {lab=vss}
N 1720 1080 1720 1000 {lab=vdd}
N 1720 1450 1720 1760 {lab=vss}
N 1680 1110 1680 1420 {lab=n2}
N 1720 1140 1720 1390 {lab=e2}
N 1160 1265 1680 1265 {lab=n2}
N 1980 1110 2080 1110 {lab=vdd}
N 1980 1420 2080 1420 {lab=vss}
N 1980 1080 1980 1000 {lab=vdd}
N 1980 1450 1980 1760 {lab=vss}
N 1940 1110 1940 1420 {lab=e2}
N 1980 1140 1980 1390 {lab=p2eb}
N 1720 1265 1940 1265 {lab=e2}
N 2240 1110 2340 1110 {lab=vdd}
N 2240 1420 2340 1420 {lab=vss}
N 2240 1080 2240 1000 {lab=vdd}
N 2240 1450 2240 1760 {lab=vss}
N 2200 1110 2200 1420 {lab=p2eb}
N 2240 1140 2240 1390 {lab=p2e}
N 1980 1265 2200 1265 {lab=p2eb}
N 2090 1265 2090 1325 {lab=p2eb}
N 2090 1325 2120 1325 {lab=p2eb}
N 2240 1265 2300 1265 {lab=p2e}
N 2540 1265 2510 1265 {lab=e2}
N 2620 1110 2720 1110 {lab=vdd}
N 2620 1420 2720 1420 {lab=vss}
N 2620 1080 2620 1000 {lab=vdd}
N 2620 1450 2620 1760 {lab=vss}
N 2580 1110 2580 1420 {lab=e2}
N 2620 1140 2620 1390 {lab=d2_0}
N 2540 1265 2580 1265 {lab=e2}
N 2880 1110 2980 1110 {lab=vdd}
N 2880 1420 2980 1420 {lab=vss}
N 2880 1080 2880 1000 {lab=vdd}
N 2880 1450 2880 1760 {lab=vss}
N 2840 1110 2840 1420 {lab=d2_0}
N 2880 1140 2880 1390 {lab=d2_1}
N 2620 1265 2840 1265 {lab=d2_0}
N 3140 1110 3240 1110 {lab=vdd}
N 3140 1420 3240 1420 {lab=vss}
N 3140 1080 3140 1000 {lab=vdd}
N 3140 1450 3140 1760 {lab=vss}
N 3100 1110 3100 1420 {lab=d2_1}
N 3140 1140 3140 1390 {lab=n2_del}
N 2880 1265 3100 1265 {lab=d2_1}
N 3440 1110 3540 1110 {lab=vdd}
N 3440 1080 3440 1000 {lab=vdd}
N 3740 1110 3840 1110 {lab=vdd}
N 3740 1080 3740 1000 {lab=vdd}
N 3440 1420 3540 1420 {lab=vss}
N 3440 1540 3540 1540 {lab=vss}
N 3440 1140 3440 1180 {lab=q2}
N 3740 1140 3740 1180 {lab=q2}
N 3440 1180 3740 1180 {lab=q2}
N 3440 1180 3440 1390 {lab=q2}
N 3440 1450 3440 1510 {lab=q2_n0}
N 3440 1570 3440 1760 {lab=vss}
N 3400 1110 3400 1420 {lab=n2}
N 3400 1110 3380 1110 {lab=n2}
N 3140 1265 3340 1265 {lab=n2_del}
N 3340 1265 3340 1540 {lab=n2_del}
N 3340 1540 3400 1540 {lab=n2_del}
N 3700 1110 3680 1110 {lab=n2_del}
N 4000 1110 4100 1110 {lab=vdd}
N 4000 1420 4100 1420 {lab=vss}
N 4000 1080 4000 1000 {lab=vdd}
N 4000 1450 4000 1760 {lab=vss}
N 3960 1110 3960 1420 {lab=q2}
N 4000 1140 4000 1390 {lab=p2b}
N 3440 1265 3960 1265 {lab=q2}
N 4260 1110 4360 1110 {lab=vdd}
N 4260 1420 4360 1420 {lab=vss}
N 4260 1080 4260 1000 {lab=vdd}
N 4260 1450 4260 1760 {lab=vss}
N 4220 1110 4220 1420 {lab=p2b}
N 4260 1140 4260 1390 {lab=p2}
N 4000 1265 4220 1265 {lab=p2b}
N 4110 1265 4110 1325 {lab=p2b}
N 4110 1325 4140 1325 {lab=p2b}
N 4600 1110 4700 1110 {lab=vdd}
N 4600 1420 4700 1420 {lab=vss}
N 4600 1080 4600 1000 {lab=vdd}
N 4600 1450 4600 1760 {lab=vss}
N 4560 1110 4560 1420 {lab=p2}
N 4600 1140 4600 1390 {lab=f2_0}
N 4260 1265 4560 1265 {lab=p2}
N 4860 1110 4960 1110 {lab=vdd}
N 4860 1420 4960 1420 {lab=vss}
N 4860 1080 4860 1000 {lab=vdd}
N 4860 1450 4860 1760 {lab=vss}
N 4820 1110 4820 1420 {lab=f2_0}
N 4860 1140 4860 1390 {lab=f2_1}
N 4600 1265 4820 1265 {lab=f2_0}
N 5120 1110 5220 1110 {lab=vdd}
N 5120 1420 5220 1420 {lab=vss}
N 5120 1080 5120 1000 {lab=vdd}
N 5120 1450 5120 1760 {lab=vss}
N 5080 1110 5080 1420 {lab=f2_1}
N 5120 1140 5120 1390 {lab=f2_2}
N 4860 1265 5080 1265 {lab=f2_1}
N 5380 1110 5480 1110 {lab=vdd}
N 5380 1420 5480 1420 {lab=vss}
N 5380 1080 5380 1000 {lab=vdd}
N 5380 1450 5380 1760 {lab=vss}
N 5340 1110 5340 1420 {lab=f2_2}
N 5380 1140 5380 1390 {lab=f2_3}
N 5120 1265 5340 1265 {lab=f2_2}
N 5640 1110 5740 1110 {lab=vdd}
N 5640 1420 5740 1420 {lab=vss}
N 5640 1080 5640 1000 {lab=vdd}
N 5640 1450 5640 1760 {lab=vss}
N 5600 1110 5600 1420 {lab=f2_3}
N 5640 1140 5640 1390 {lab=fb2}
N 5380 1265 5600 1265 {lab=f2_3}
N 4300 1265 4300 1325 {lab=p2}
N 4300 1325 4330 1325 {lab=p2}
N 5640 1265 5680 1265 {lab=fb2}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 760 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 540 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 1265 0 0 {name=p4 lab=en}
C {opin.sym} 3790 325 0 0 {name=p5 lab=p1}
C {opin.sym} 3600 325 0 0 {name=p6 lab=p1b}
C {opin.sym} 1760 265 0 0 {name=p7 lab=p1e}
C {opin.sym} 1580 325 0 0 {name=p8 lab=p1eb}
C {opin.sym} 4330 1325 0 0 {name=p9 lab=p2}
C {opin.sym} 4140 1325 0 0 {name=p10 lab=p2b}
C {opin.sym} 2300 1265 0 0 {name=p11 lab=p2e}
C {opin.sym} 2120 1325 0 0 {name=p12 lab=p2eb}
C {sky130_fd_pr/pfet_01v8.sym} 200 1110 0 0 {name=M1
L=0.25
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 1420 0 0 {name=M2
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 110 0 0 {name=M3
L=0.25
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 110 0 0 {name=M4
L=0.25
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 900 110 0 0 {name=M5
L=0.25
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=M6
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 540 0 0 {name=M7
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=M8
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 560 1110 0 0 {name=M9
L=0.25
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 560 1250 0 0 {name=M10
L=0.25
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 1420 0 0 {name=M11
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 880 1420 0 0 {name=M12
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1110 0 0 {name=M13
L=0.25
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1110 0 0 {name=M14
L=0.25
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1420 0 0 {name=M15
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1540 0 0 {name=M16
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1160 110 0 0 {name=M17
L=0.25
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1160 420 0 0 {name=M18
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1420 110 0 0 {name=M19
L=0.25
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1420 420 0 0 {name=M20
L=0.15
W=1.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1680 110 0 0 {name=M21
L=0.25
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1680 420 0 0 {name=M22
L=0.15
W=1.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2060 110 0 0 {name=M23
L=1.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2060 420 0 0 {name=M24
L=1.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2320 110 0 0 {name=M25
L=1.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2320 420 0 0 {name=M26
L=1.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2580 110 0 0 {name=M27
L=1.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2580 420 0 0 {name=M28
L=1.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2880 110 0 0 {name=M29
L=0.25
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3180 110 0 0 {name=M30
L=0.25
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2880 420 0 0 {name=M31
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2880 540 0 0 {name=M32
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3440 110 0 0 {name=M33
L=0.25
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3440 420 0 0 {name=M34
L=0.15
W=1.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3700 110 0 0 {name=M35
L=0.25
W=4.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3700 420 0 0 {name=M36
L=0.15
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4040 110 0 0 {name=M37
L=0.25
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4040 420 0 0 {name=M38
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4300 110 0 0 {name=M39
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4300 420 0 0 {name=M40
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4560 110 0 0 {name=M41
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4560 420 0 0 {name=M42
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4820 110 0 0 {name=M43
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4820 420 0 0 {name=M44
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 5080 110 0 0 {name=M45
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5080 420 0 0 {name=M46
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1110 0 0 {name=M47
L=0.25
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1420 0 0 {name=M48
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1110 0 0 {name=M49
L=0.25
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1420 0 0 {name=M50
L=0.15
W=1.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2220 1110 0 0 {name=M51
L=0.25
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2220 1420 0 0 {name=M52
L=0.15
W=1.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1110 0 0 {name=M53
L=1.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1420 0 0 {name=M54
L=1.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2860 1110 0 0 {name=M55
L=1.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2860 1420 0 0 {name=M56
L=1.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3120 1110 0 0 {name=M57
L=1.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1420 0 0 {name=M58
L=1.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3420 1110 0 0 {name=M59
L=0.25
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3720 1110 0 0 {name=M60
L=0.25
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3420 1420 0 0 {name=M61
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3420 1540 0 0 {name=M62
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3980 1110 0 0 {name=M63
L=0.25
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3980 1420 0 0 {name=M64
L=0.15
W=1.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4240 1110 0 0 {name=M65
L=0.25
W=4.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4240 1420 0 0 {name=M66
L=0.15
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4580 1110 0 0 {name=M67
L=0.25
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4580 1420 0 0 {name=M68
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4840 1110 0 0 {name=M69
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4840 1420 0 0 {name=M70
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 5100 1110 0 0 {name=M71
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1420 0 0 {name=M72
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 5360 1110 0 0 {name=M73
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5360 1420 0 0 {name=M74
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 5620 1110 0 0 {name=M75
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5620 1420 0 0 {name=M76
L=2.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 110 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 110 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 110 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 420 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 540 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 660 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 265 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} 260 660 0 0 {name=l8 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 560 110 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 110 0 0 {name=l10 sig_type=std_logic lab=fb2}
C {lab_wire.sym} 320 480 0 0 {name=l11 sig_type=std_logic lab=n1_n0}
C {lab_wire.sym} 320 600 0 0 {name=l12 sig_type=std_logic lab=n1_n1}
C {lab_pin.sym} 1280 110 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 420 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 730 265 0 1 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1540 110 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 420 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1290 265 0 1 {name=l18 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1800 110 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 420 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 265 0 0 {name=l21 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2180 110 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 420 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 110 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2440 420 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2190 265 0 1 {name=l26 sig_type=std_logic lab=d1_0}
C {lab_pin.sym} 2700 110 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 420 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2450 265 0 1 {name=l29 sig_type=std_logic lab=d1_1}
C {lab_pin.sym} 3000 110 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 110 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3000 420 2 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 540 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 110 0 0 {name=l34 sig_type=std_logic lab=n1}
C {lab_wire.sym} 2800 402.5 0 0 {name=l35 sig_type=std_logic lab=n1_del}
C {lab_pin.sym} 3140 110 0 0 {name=l36 sig_type=std_logic lab=n1_del}
C {lab_wire.sym} 2900 480 0 0 {name=l37 sig_type=std_logic lab=q1_n0}
C {lab_pin.sym} 3560 110 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3560 420 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3160 265 0 1 {name=l40 sig_type=std_logic lab=q1}
C {lab_pin.sym} 3820 110 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 420 2 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4160 110 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4160 420 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 110 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 420 2 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4170 265 0 1 {name=l47 sig_type=std_logic lab=f1_0}
C {lab_pin.sym} 4680 110 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4680 420 2 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4430 265 0 1 {name=l50 sig_type=std_logic lab=f1_1}
C {lab_pin.sym} 4940 110 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4940 420 2 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4690 265 0 1 {name=l53 sig_type=std_logic lab=f1_2}
C {lab_pin.sym} 5200 110 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5200 420 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4950 265 0 1 {name=l56 sig_type=std_logic lab=f1_3}
C {lab_pin.sym} 5140 265 2 0 {name=l57 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 0 1000 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1760 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1110 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1420 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1110 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1250 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1420 2 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1420 2 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_wire.sym} 580 1180 0 0 {name=l66 sig_type=std_logic lab=c2_p0}
C {lab_pin.sym} 520 1110 0 0 {name=l67 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 1420 0 0 {name=l68 sig_type=std_logic lab=clk}
C {lab_pin.sym} 840 1420 0 0 {name=l69 sig_type=std_logic lab=enb}
C {lab_wire.sym} 280 1255 0 0 {name=l70 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1260 1110 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 1110 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1420 2 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1540 2 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_wire.sym} 680 1310 0 1 {name=l75 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1100 1540 0 0 {name=l76 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 1400 1110 0 0 {name=l77 sig_type=std_logic lab=fb1}
C {lab_wire.sym} 1160 1480 0 0 {name=l78 sig_type=std_logic lab=n2_n0}
C {lab_pin.sym} 1820 1110 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1420 2 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1420 1265 0 1 {name=l81 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2080 1110 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1420 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1830 1265 0 1 {name=l84 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2340 1110 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 1420 2 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2510 1265 0 0 {name=l87 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2720 1110 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 1420 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 1110 2 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 1420 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2730 1265 0 1 {name=l92 sig_type=std_logic lab=d2_0}
C {lab_pin.sym} 3240 1110 2 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3240 1420 2 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2990 1265 0 1 {name=l95 sig_type=std_logic lab=d2_1}
C {lab_pin.sym} 3540 1110 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3840 1110 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3540 1420 2 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 1540 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 1110 0 0 {name=l100 sig_type=std_logic lab=n2}
C {lab_wire.sym} 3340 1402.5 0 0 {name=l101 sig_type=std_logic lab=n2_del}
C {lab_pin.sym} 3680 1110 0 0 {name=l102 sig_type=std_logic lab=n2_del}
C {lab_wire.sym} 3440 1480 0 0 {name=l103 sig_type=std_logic lab=q2_n0}
C {lab_pin.sym} 4100 1110 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4100 1420 2 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3700 1265 0 1 {name=l106 sig_type=std_logic lab=q2}
C {lab_pin.sym} 4360 1110 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4360 1420 2 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4700 1110 2 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4700 1420 2 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4960 1110 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4960 1420 2 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4710 1265 0 1 {name=l113 sig_type=std_logic lab=f2_0}
C {lab_pin.sym} 5220 1110 2 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5220 1420 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4970 1265 0 1 {name=l116 sig_type=std_logic lab=f2_1}
C {lab_pin.sym} 5480 1110 2 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5480 1420 2 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_wire.sym} 5230 1265 0 1 {name=l119 sig_type=std_logic lab=f2_2}
C {lab_pin.sym} 5740 1110 2 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5740 1420 2 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_wire.sym} 5490 1265 0 1 {name=l122 sig_type=std_logic lab=f2_3}
C {lab_pin.sym} 5680 1265 2 0 {name=l123 sig_type=std_logic lab=fb2}
