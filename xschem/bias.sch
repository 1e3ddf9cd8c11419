v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfet unit W=1 L=2
carries 0.5 uA, separate instances} 235 230 0 0 0.2 0.2 {}
T {stack switch} 875 105 0 0 0.2 0.2 {}
T {sy low kicks current into the core,
fed through the enable switch} 875 295 0 0 0.2 0.2 {}
T {weak inversion, K=4
as four instances} 1835 475 0 0 0.2 0.2 {}
T {44 k: 1 uA a branch from n Vt ln 4} 1470 580 0 0 0.2 0.2 {}
T {running mirror holds sy high} 1900 230 0 0 0.2 0.2 {}
T {weak pull-down, gate at vocm,
well under the 2 uA of the mirror} 2300 530 0 0 0.2 0.2 {}
T {short diodes: the stack is vocm's only drive,
and each refresh of a common-mode loop dumps its error charge here} 3075 295 0 0 0.2 0.2 {}
T {10 units, 5 uA} 220 1140 0 0 0.2 0.2 {}
T {5 units, 2.5 uA} 2380 1140 0 0 0.2 0.2 {}
T {5 units, 2.5 uA spare} 3540 1140 0 0 0.2 0.2 {}
T {replica branch 1 uA} 240 1630 0 0 0.2 0.2 {}
T {same density as
the follower} 120 1760 0 0 0.2 0.2 {}
T {250 k sets vcmi near 0.25 V} 550 1955 0 0 0.2 0.2 {}
T {follower current 2 uA} 740 1630 0 0 0.2 0.2 {}
T {follower, replica density} 740 1970 0 0 0.2 0.2 {}
T {shunt device sinks
the S refresh charge} 1395 2035 0 0 0.2 0.2 {}
T {sourcing follower
current 0.5 uA} 1735 1655 0 0 0.2 0.2 {}
T {twice the replica density,
25 mV dead zone} 1875 1875 0 0 0.2 0.2 {}
T {asleep: source
device off} 2225 1505 0 0 0.2 0.2 {}
T {sources the S
refresh charge} 2625 1505 0 0 0.2 0.2 {}
T {decoupling, gate capacitance to vdd
since 0.25 V is below an nfet threshold} 3245 1505 0 0 0.2 0.2 {}
T {asleep: mirrors off,
pb at vdd} 3570 1440 0 0 0.2 0.2 {}
T {enable inverter,
L=0.25 for leakage} 4120 1440 0 0 0.2 0.2 {}
T {asleep: pulled to vss} 4400 1945 0 0 0.2 0.2 {}
N 0 0 3600 0 {lab=vdd}
N 0 640 3600 640 {lab=vss}
N 220 80 220 0 {lab=vdd}
N 440 80 440 0 {lab=vdd}
N 220 110 320 110 {lab=vdd}
N 440 110 540 110 {lab=vdd}
N 720 80 720 0 {lab=vdd}
N 720 110 820 110 {lab=vdd}
N 720 300 820 300 {lab=vdd}
N 1020 80 1020 0 {lab=vdd}
N 1240 80 1240 0 {lab=vdd}
N 1020 110 1120 110 {lab=vdd}
N 1240 110 1340 110 {lab=vdd}
N 1920 80 1920 0 {lab=vdd}
N 2140 80 2140 0 {lab=vdd}
N 2360 80 2360 0 {lab=vdd}
N 2580 80 2580 0 {lab=vdd}
N 1920 110 2020 110 {lab=vdd}
N 2140 110 2240 110 {lab=vdd}
N 2360 110 2460 110 {lab=vdd}
N 2580 110 2680 110 {lab=vdd}
N 440 480 540 480 {lab=vss}
N 440 510 440 640 {lab=vss}
N 1020 480 1120 480 {lab=vss}
N 1240 480 1340 480 {lab=vss}
N 1460 480 1560 480 {lab=vss}
N 1680 480 1780 480 {lab=vss}
N 1330 570 1290 570 {lab=vss}
N 1350 600 1350 640 {lab=vss}
N 2580 480 2480 480 {lab=vss}
N 2580 510 2580 640 {lab=vss}
N 2920 300 3020 300 {lab=vdd}
N 2920 480 3020 480 {lab=vss}
N 2920 510 2920 640 {lab=vss}
N 1020 140 1020 160 {lab=pb}
N 1020 160 1020 210 {lab=pb}
N 1240 140 1240 160 {lab=pb}
N 1240 160 1240 210 {lab=pb}
N 180 110 180 160 {lab=pb}
N 400 110 400 160 {lab=pb}
N 980 110 980 160 {lab=pb}
N 1200 110 1200 160 {lab=pb}
N 1880 110 1880 160 {lab=pb}
N 2100 110 2100 160 {lab=pb}
N 2320 110 2320 160 {lab=pb}
N 2540 110 2540 160 {lab=pb}
N 180 160 400 160 {lab=pb}
N 400 160 980 160 {lab=pb}
N 980 160 1020 160 {lab=pb}
N 1020 160 1200 160 {lab=pb}
N 1200 160 1240 160 {lab=pb}
N 1240 160 1880 160 {lab=pb}
N 1880 160 2100 160 {lab=pb}
N 2100 160 2320 160 {lab=pb}
N 2320 160 2540 160 {lab=pb}
N 220 140 220 210 {lab=na}
N 440 140 440 210 {lab=na}
N 220 210 440 210 {lab=na}
N 440 450 440 430 {lab=na}
N 440 430 440 210 {lab=na}
N 720 330 720 430 {lab=na}
N 400 480 400 430 {lab=na}
N 980 480 980 430 {lab=na}
N 1200 480 1200 430 {lab=na}
N 1420 480 1420 430 {lab=na}
N 1640 480 1640 430 {lab=na}
N 400 430 440 430 {lab=na}
N 440 430 720 430 {lab=na}
N 720 430 980 430 {lab=na}
N 980 430 1200 430 {lab=na}
N 1200 430 1420 430 {lab=na}
N 1420 430 1640 430 {lab=na}
N 1020 210 1240 210 {lab=pb}
N 1240 210 1240 380 {lab=pb}
N 1020 450 1020 380 {lab=pb}
N 1240 450 1240 380 {lab=pb}
N 1460 450 1460 380 {lab=pb}
N 1680 450 1680 380 {lab=pb}
N 1020 380 1240 380 {lab=pb}
N 1240 380 1460 380 {lab=pb}
N 1460 380 1680 380 {lab=pb}
N 1020 510 1020 540 {lab=nr}
N 1240 510 1240 540 {lab=nr}
N 1460 510 1460 540 {lab=nr}
N 1680 510 1680 540 {lab=nr}
N 1020 540 1240 540 {lab=nr}
N 1240 540 1350 540 {lab=nr}
N 1350 540 1460 540 {lab=nr}
N 1460 540 1680 540 {lab=nr}
N 720 140 720 270 {lab=vt}
N 680 110 660 110 {lab=enb}
N 680 300 660 300 {lab=sy}
N 1920 140 1920 210 {lab=sy}
N 2140 140 2140 210 {lab=sy}
N 2360 140 2360 210 {lab=sy}
N 2580 140 2580 210 {lab=sy}
N 1920 210 2140 210 {lab=sy}
N 2140 210 2360 210 {lab=sy}
N 2360 210 2580 210 {lab=sy}
N 2580 210 2580 450 {lab=sy}
N 2620 480 2880 480 {lab=vocm}
N 2920 450 2920 420 {lab=vocm}
N 2920 420 2780 420 {lab=vocm}
N 2780 420 2780 480 {lab=vocm}
N 2920 420 2920 330 {lab=vocm}
N 2920 360 2860 360 {lab=vocm}
N 2860 360 2860 300 {lab=vocm}
N 2860 300 2880 300 {lab=vocm}
N 2920 390 3200 390 {lab=vocm}
N 2920 270 2920 240 {lab=vt}
N 0 900 4400 900 {lab=vdd}
N 220 980 220 900 {lab=vdd}
N 420 980 420 900 {lab=vdd}
N 620 980 620 900 {lab=vdd}
N 820 980 820 900 {lab=vdd}
N 1020 980 1020 900 {lab=vdd}
N 1220 980 1220 900 {lab=vdd}
N 1420 980 1420 900 {lab=vdd}
N 1620 980 1620 900 {lab=vdd}
N 1820 980 1820 900 {lab=vdd}
N 2020 980 2020 900 {lab=vdd}
N 220 1010 320 1010 {lab=vdd}
N 420 1010 520 1010 {lab=vdd}
N 620 1010 720 1010 {lab=vdd}
N 820 1010 920 1010 {lab=vdd}
N 1020 1010 1120 1010 {lab=vdd}
N 1220 1010 1320 1010 {lab=vdd}
N 1420 1010 1520 1010 {lab=vdd}
N 1620 1010 1720 1010 {lab=vdd}
N 1820 1010 1920 1010 {lab=vdd}
N 2020 1010 2120 1010 {lab=vdd}
N 220 1040 220 1110 {lab=ib1}
N 420 1040 420 1110 {lab=ib1}
N 620 1040 620 1110 {lab=ib1}
N 820 1040 820 1110 {lab=ib1}
N 1020 1040 1020 1110 {lab=ib1}
N 1220 1040 1220 1110 {lab=ib1}
N 1420 1040 1420 1110 {lab=ib1}
N 1620 1040 1620 1110 {lab=ib1}
N 1820 1040 1820 1110 {lab=ib1}
N 2020 1040 2020 1110 {lab=ib1}
N 220 1110 420 1110 {lab=ib1}
N 420 1110 620 1110 {lab=ib1}
N 620 1110 820 1110 {lab=ib1}
N 820 1110 1020 1110 {lab=ib1}
N 1020 1110 1220 1110 {lab=ib1}
N 1220 1110 1420 1110 {lab=ib1}
N 1420 1110 1620 1110 {lab=ib1}
N 1620 1110 1820 1110 {lab=ib1}
N 1820 1110 2020 1110 {lab=ib1}
N 2020 1110 2020 1170 {lab=ib1}
N 2020 1170 2100 1170 {lab=ib1}
N 2380 980 2380 900 {lab=vdd}
N 2580 980 2580 900 {lab=vdd}
N 2780 980 2780 900 {lab=vdd}
N 2980 980 2980 900 {lab=vdd}
N 3180 980 3180 900 {lab=vdd}
N 2380 1010 2480 1010 {lab=vdd}
N 2580 1010 2680 1010 {lab=vdd}
N 2780 1010 2880 1010 {lab=vdd}
N 2980 1010 3080 1010 {lab=vdd}
N 3180 1010 3280 1010 {lab=vdd}
N 2380 1040 2380 1110 {lab=ib2}
N 2580 1040 2580 1110 {lab=ib2}
N 2780 1040 2780 1110 {lab=ib2}
N 2980 1040 2980 1110 {lab=ib2}
N 3180 1040 3180 1110 {lab=ib2}
N 2380 1110 2580 1110 {lab=ib2}
N 2580 1110 2780 1110 {lab=ib2}
N 2780 1110 2980 1110 {lab=ib2}
N 2980 1110 3180 1110 {lab=ib2}
N 3180 1110 3180 1170 {lab=ib2}
N 3180 1170 3260 1170 {lab=ib2}
N 3540 980 3540 900 {lab=vdd}
N 3740 980 3740 900 {lab=vdd}
N 3940 980 3940 900 {lab=vdd}
N 4140 980 4140 900 {lab=vdd}
N 4340 980 4340 900 {lab=vdd}
N 3540 1010 3640 1010 {lab=vdd}
N 3740 1010 3840 1010 {lab=vdd}
N 3940 1010 4040 1010 {lab=vdd}
N 4140 1010 4240 1010 {lab=vdd}
N 4340 1010 4440 1010 {lab=vdd}
N 3540 1040 3540 1110 {lab=ib3}
N 3740 1040 3740 1110 {lab=ib3}
N 3940 1040 3940 1110 {lab=ib3}
N 4140 1040 4140 1110 {lab=ib3}
N 4340 1040 4340 1110 {lab=ib3}
N 3540 1110 3740 1110 {lab=ib3}
N 3740 1110 3940 1110 {lab=ib3}
N 3940 1110 4140 1110 {lab=ib3}
N 4140 1110 4340 1110 {lab=ib3}
N 4340 1110 4340 1170 {lab=ib3}
N 4340 1170 4420 1170 {lab=ib3}
N 180 1010 180 1060 {lab=pb}
N 380 1010 380 1060 {lab=pb}
N 580 1010 580 1060 {lab=pb}
N 780 1010 780 1060 {lab=pb}
N 980 1010 980 1060 {lab=pb}
N 1180 1010 1180 1060 {lab=pb}
N 1380 1010 1380 1060 {lab=pb}
N 1580 1010 1580 1060 {lab=pb}
N 1780 1010 1780 1060 {lab=pb}
N 1980 1010 1980 1060 {lab=pb}
N 2340 1010 2340 1060 {lab=pb}
N 2540 1010 2540 1060 {lab=pb}
N 2740 1010 2740 1060 {lab=pb}
N 2940 1010 2940 1060 {lab=pb}
N 3140 1010 3140 1060 {lab=pb}
N 3500 1010 3500 1060 {lab=pb}
N 3700 1010 3700 1060 {lab=pb}
N 3900 1010 3900 1060 {lab=pb}
N 4100 1010 4100 1060 {lab=pb}
N 4300 1010 4300 1060 {lab=pb}
N 180 1060 380 1060 {lab=pb}
N 380 1060 580 1060 {lab=pb}
N 580 1060 780 1060 {lab=pb}
N 780 1060 980 1060 {lab=pb}
N 980 1060 1180 1060 {lab=pb}
N 1180 1060 1380 1060 {lab=pb}
N 1380 1060 1580 1060 {lab=pb}
N 1580 1060 1780 1060 {lab=pb}
N 1780 1060 1980 1060 {lab=pb}
N 1980 1060 2340 1060 {lab=pb}
N 2340 1060 2540 1060 {lab=pb}
N 2540 1060 2740 1060 {lab=pb}
N 2740 1060 2940 1060 {lab=pb}
N 2940 1060 3140 1060 {lab=pb}
N 3140 1060 3500 1060 {lab=pb}
N 3500 1060 3700 1060 {lab=pb}
N 3700 1060 3900 1060 {lab=pb}
N 3900 1060 4100 1060 {lab=pb}
N 4100 1060 4300 1060 {lab=pb}
N 180 1060 140 1060 {lab=pb}
N 0 1400 5500 1400 {lab=vdd}
N 0 2180 5500 2180 {lab=vss}
N 220 1480 220 1400 {lab=vdd}
N 440 1480 440 1400 {lab=vdd}
N 220 1510 320 1510 {lab=vdd}
N 440 1510 540 1510 {lab=vdd}
N 720 1480 720 1400 {lab=vdd}
N 940 1480 940 1400 {lab=vdd}
N 1160 1480 1160 1400 {lab=vdd}
N 1380 1480 1380 1400 {lab=vdd}
N 720 1510 820 1510 {lab=vdd}
N 940 1510 1040 1510 {lab=vdd}
N 1160 1510 1260 1510 {lab=vdd}
N 1380 1510 1480 1510 {lab=vdd}
N 1720 1480 1720 1400 {lab=vdd}
N 1720 1510 1820 1510 {lab=vdd}
N 2070 1480 2070 1400 {lab=vdd}
N 2070 1510 2170 1510 {lab=vdd}
N 2470 1480 2470 1400 {lab=vdd}
N 2470 1510 2570 1510 {lab=vdd}
N 2870 1480 2870 1400 {lab=vdd}
N 3090 1480 3090 1400 {lab=vdd}
N 2870 1510 2970 1510 {lab=vdd}
N 3090 1510 3190 1510 {lab=vdd}
N 440 1800 540 1800 {lab=vss}
N 420 1960 380 1960 {lab=vss}
N 440 1990 440 2180 {lab=vss}
N 720 1880 820 1880 {lab=vss}
N 940 1880 1040 1880 {lab=vss}
N 1720 1880 1820 1880 {lab=vss}
N 1240 2040 1340 2040 {lab=vss}
N 1240 2070 1240 2180 {lab=vss}
N 180 1510 180 1560 {lab=pb}
N 400 1510 400 1560 {lab=pb}
N 680 1510 680 1560 {lab=pb}
N 900 1510 900 1560 {lab=pb}
N 1120 1510 1120 1560 {lab=pb}
N 1340 1510 1340 1560 {lab=pb}
N 1680 1510 1680 1560 {lab=pb}
N 180 1560 400 1560 {lab=pb}
N 400 1560 680 1560 {lab=pb}
N 680 1560 900 1560 {lab=pb}
N 900 1560 1120 1560 {lab=pb}
N 1120 1560 1340 1560 {lab=pb}
N 1340 1560 1680 1560 {lab=pb}
N 180 1560 140 1560 {lab=pb}
N 220 1540 220 1610 {lab=vg}
N 440 1540 440 1610 {lab=vg}
N 220 1610 440 1610 {lab=vg}
N 440 1610 440 1750 {lab=vg}
N 440 1750 440 1770 {lab=vg}
N 440 1830 440 1930 {lab=vr}
N 400 1800 400 1750 {lab=vg}
N 400 1750 440 1750 {lab=vg}
N 440 1750 680 1750 {lab=vg}
N 680 1750 900 1750 {lab=vg}
N 900 1750 1680 1750 {lab=vg}
N 680 1880 680 1750 {lab=vg}
N 900 1880 900 1750 {lab=vg}
N 1680 1880 1680 1750 {lab=vg}
N 720 1540 720 1610 {lab=x}
N 940 1540 940 1610 {lab=x}
N 1160 1540 1160 1610 {lab=x}
N 1380 1540 1380 1610 {lab=x}
N 720 1610 940 1610 {lab=x}
N 940 1610 1160 1610 {lab=x}
N 1160 1610 1380 1610 {lab=x}
N 720 1850 720 1780 {lab=x}
N 940 1850 940 1780 {lab=x}
N 720 1780 940 1780 {lab=x}
N 940 1780 1200 1780 {lab=x}
N 1380 1610 1380 1740 {lab=x}
N 1380 1740 1200 1740 {lab=x}
N 1200 1740 1200 1780 {lab=x}
N 1200 1780 1200 2040 {lab=x}
N 720 1910 720 1940 {lab=vcmi}
N 940 1910 940 1940 {lab=vcmi}
N 1720 1910 1720 1940 {lab=vcmi}
N 720 1940 940 1940 {lab=vcmi}
N 940 1940 1240 1940 {lab=vcmi}
N 1240 1940 1720 1940 {lab=vcmi}
N 1240 1940 1240 2010 {lab=vcmi}
N 2470 1540 2470 1940 {lab=vcmi}
N 2470 1940 1720 1940 {lab=vcmi}
N 2830 1510 2830 1560 {lab=vcmi}
N 3050 1510 3050 1560 {lab=vcmi}
N 2470 1560 3050 1560 {lab=vcmi}
N 2470 1940 3300 1940 {lab=vcmi}
N 2870 1540 2960 1540 {lab=vdd}
N 3090 1540 3180 1540 {lab=vdd}
N 1720 1540 1720 1850 {lab=y}
N 2070 1540 2070 1610 {lab=y}
N 2070 1610 1720 1610 {lab=y}
N 2430 1510 2430 1580 {lab=y}
N 2430 1580 2070 1580 {lab=y}
N 2030 1510 2010 1510 {lab=en}
N 3820 1510 3920 1510 {lab=vdd}
N 4100 1510 4200 1510 {lab=vdd}
N 3820 1480 3820 1400 {lab=vdd}
N 4100 1480 4100 1400 {lab=vdd}
N 4100 1880 4200 1880 {lab=vss}
N 4380 1880 4480 1880 {lab=vss}
N 4600 1880 4700 1880 {lab=vss}
N 4820 1880 4920 1880 {lab=vss}
N 5040 1880 5140 1880 {lab=vss}
N 5260 1880 5360 1880 {lab=vss}
N 5480 1880 5580 1880 {lab=vss}
N 4100 1910 4100 2180 {lab=vss}
N 4380 1910 4380 2180 {lab=vss}
N 4600 1910 4600 2180 {lab=vss}
N 4820 1910 4820 2180 {lab=vss}
N 5040 1910 5040 2180 {lab=vss}
N 5260 1910 5260 2180 {lab=vss}
N 5480 1910 5480 2180 {lab=vss}
N 3820 1540 3820 1560 {lab=pb}
N 4380 1850 4380 1830 {lab=na}
N 4600 1850 4600 1830 {lab=vg}
N 4820 1850 4820 1830 {lab=x}
N 5040 1850 5040 1830 {lab=vcmi}
N 5260 1850 5260 1830 {lab=vocm}
N 5480 1850 5480 1830 {lab=sy}
N 4060 1510 4060 1880 {lab=en}
N 3680 1590 4060 1590 {lab=en}
N 3780 1510 3780 1590 {lab=en}
N 4100 1540 4100 1850 {lab=enb}
N 4340 1880 4340 1810 {lab=enb}
N 4560 1880 4560 1810 {lab=enb}
N 4780 1880 4780 1810 {lab=enb}
N 5000 1880 5000 1810 {lab=enb}
N 5220 1880 5220 1810 {lab=enb}
N 5440 1880 5440 1810 {lab=enb}
N 4100 1810 4340 1810 {lab=enb}
N 4340 1810 4560 1810 {lab=enb}
N 4560 1810 4780 1810 {lab=enb}
N 4780 1810 5000 1810 {lab=enb}
N 5000 1810 5220 1810 {lab=enb}
N 5220 1810 5440 1810 {lab=enb}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 640 0 1 {name=p2 lab=vss}
C {ipin.sym} 3680 1590 0 0 {name=p3 lab=en}
C {opin.sym} 2100 1170 0 0 {name=p4 lab=ib1}
C {opin.sym} 3260 1170 0 0 {name=p5 lab=ib2}
C {opin.sym} 4420 1170 0 0 {name=p6 lab=ib3}
C {opin.sym} 3300 1940 0 0 {name=p7 lab=vcmi}
C {opin.sym} 3200 390 0 0 {name=p8 lab=vocm}
C {sky130_fd_pr/pfet_01v8.sym} 4080 1510 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 4080 1880 0 0 {name=M2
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
C {sky130_fd_pr/pfet_01v8.sym} 3800 1510 0 0 {name=M3
L=0.25
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4360 1880 0 0 {name=M4
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4580 1880 0 0 {name=M5
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1880 0 0 {name=M6
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5020 1880 0 0 {name=M7
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5240 1880 0 0 {name=M8
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5460 1880 0 0 {name=M9
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 420 480 0 0 {name=M10
L=1
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=M11
L=1
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1220 480 0 0 {name=M12
L=1
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 0 {name=M13
L=1
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1660 480 0 0 {name=M14
L=1
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 1350 570 0 0 {name=R1
W=0.35
L=48.12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 200 110 0 0 {name=M15
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 420 110 0 0 {name=M16
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 110 0 0 {name=M17
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1220 110 0 0 {name=M18
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2600 480 0 1 {name=M19
L=8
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 110 0 0 {name=M20
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2120 110 0 0 {name=M21
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2340 110 0 0 {name=M22
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2560 110 0 0 {name=M23
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=M24
L=1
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
C {sky130_fd_pr/pfet_01v8.sym} 200 1010 0 0 {name=M25
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 1010 0 0 {name=M26
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 1010 0 0 {name=M27
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 1010 0 0 {name=M28
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1010 0 0 {name=M29
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1010 0 0 {name=M30
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1010 0 0 {name=M31
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1010 0 0 {name=M32
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1010 0 0 {name=M33
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1010 0 0 {name=M34
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2360 1010 0 0 {name=M35
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1010 0 0 {name=M36
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2760 1010 0 0 {name=M37
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2960 1010 0 0 {name=M38
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3160 1010 0 0 {name=M39
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3520 1010 0 0 {name=M40
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3720 1010 0 0 {name=M41
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3920 1010 0 0 {name=M42
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4120 1010 0 0 {name=M43
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4320 1010 0 0 {name=M44
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 1510 0 0 {name=M45
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 420 1510 0 0 {name=M46
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 420 1800 0 0 {name=M47
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 440 1960 0 0 {name=R2
W=0.35
L=273.44
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 700 1510 0 0 {name=M48
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 920 1510 0 0 {name=M49
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1510 0 0 {name=M50
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1510 0 0 {name=M51
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 1880 0 0 {name=M52
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 920 1880 0 0 {name=M53
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2040 0 0 {name=M54
L=1
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1510 0 0 {name=M55
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1880 0 0 {name=M56
L=8
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2450 1510 0 0 {name=M57
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2050 1510 0 0 {name=M58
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
C {sky130_fd_pr/pfet_01v8.sym} 2850 1510 0 0 {name=M59
L=10
W=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3070 1510 0 0 {name=M60
L=10
W=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 110 0 0 {name=M61
L=0.25
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 300 0 0 {name=M62
L=1
W=1.68
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2900 480 0 0 {name=M63
L=1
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
C {lab_pin.sym} 320 110 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 110 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 110 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 300 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 110 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 110 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 110 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 110 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 110 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 110 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 480 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 480 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 480 2 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 480 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 480 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1290 570 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 480 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 300 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 480 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_wire.sym} 520 160 0 1 {name=l20 sig_type=std_logic lab=pb}
C {lab_wire.sym} 440 320 0 0 {name=l21 sig_type=std_logic lab=na}
C {lab_wire.sym} 1410 540 0 1 {name=l22 sig_type=std_logic lab=nr}
C {lab_wire.sym} 720 240 0 0 {name=l23 sig_type=std_logic lab=vt}
C {lab_pin.sym} 660 110 0 0 {name=l24 sig_type=std_logic lab=enb}
C {lab_pin.sym} 660 300 0 0 {name=l25 sig_type=std_logic lab=sy}
C {lab_wire.sym} 2580 300 0 0 {name=l26 sig_type=std_logic lab=sy}
C {lab_pin.sym} 2920 240 2 0 {name=l27 sig_type=std_logic lab=vt}
C {lab_pin.sym} 0 900 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1010 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1010 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1010 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1010 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1010 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1010 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1010 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1010 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1010 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1010 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 1010 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1010 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 1010 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 1010 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 1010 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3640 1010 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3840 1010 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4040 1010 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4240 1010 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 1010 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 1060 0 0 {name=l49 sig_type=std_logic lab=pb}
C {lab_pin.sym} 0 1400 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2180 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1510 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1510 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1510 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1510 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1510 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1510 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1510 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2170 1510 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2570 1510 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2970 1510 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3190 1510 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1800 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1960 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1880 2 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1880 2 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1880 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 2040 2 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 1560 0 0 {name=l69 sig_type=std_logic lab=pb}
C {lab_wire.sym} 440 1905 0 0 {name=l70 sig_type=std_logic lab=vr}
C {lab_wire.sym} 540 1750 0 1 {name=l71 sig_type=std_logic lab=vg}
C {lab_wire.sym} 1280 1740 0 1 {name=l72 sig_type=std_logic lab=x}
C {lab_wire.sym} 900 1940 0 1 {name=l73 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2960 1540 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 1540 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1720 1700 0 0 {name=l76 sig_type=std_logic lab=y}
C {lab_pin.sym} 2010 1510 0 0 {name=l77 sig_type=std_logic lab=en}
C {lab_pin.sym} 3920 1510 2 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4200 1510 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4200 1880 2 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 1880 2 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4700 1880 2 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4920 1880 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5140 1880 2 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5360 1880 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5580 1880 2 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 1560 2 0 {name=l87 sig_type=std_logic lab=pb}
C {lab_pin.sym} 4380 1830 2 0 {name=l88 sig_type=std_logic lab=na}
C {lab_pin.sym} 4600 1830 2 0 {name=l89 sig_type=std_logic lab=vg}
C {lab_pin.sym} 4820 1830 2 0 {name=l90 sig_type=std_logic lab=x}
C {lab_pin.sym} 5040 1830 2 0 {name=l91 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 5260 1830 2 0 {name=l92 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 5480 1830 2 0 {name=l93 sig_type=std_logic lab=sy}
C {lab_wire.sym} 4220 1810 0 0 {name=l94 sig_type=std_logic lab=enb}
