v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L=1 keeps the gate small,
about 21 uA beside the L=4 loads} 110 -1055 0 0 0.2 0.2 {}
T {at cmfb1's replica level
sinks the 21 uA of the pmos} 110 -545 0 0 0.2 0.2 {}
T {L=1 keeps the gate small,
about 21 uA beside the L=4 loads} 3880 -1055 0 0 0.2 0.2 {}
T {at cmfb1's replica level
sinks the 21 uA of the pmos} 3880 -545 0 0 0.2 0.2 {}
T {L=12 keeps gm1 Rz below 1/beta in p1
at slow, where a longer one lifts the loop near 0 dB} 690 -840 0 0 0.2 0.2 {}
T {3.1 pF for the L=4 loads' gate capacitance,
two units within the 30 um generator limit} 700 -750 0 0 0.2 0.2 {}
T {L=12 keeps gm1 Rz below 1/beta in p1
at slow, where a longer one lifts the loop near 0 dB} 3360 -840 0 0 0.2 0.2 {}
T {3.1 pF for the L=4 loads' gate capacitance,
two units within the 30 um generator limit} 3300 -750 0 0 0.2 0.2 {}
T {loads gated by both first-stage outputs cancel in differential mode
and set the first-stage common mode} 1000 -1250 0 0 0.2 0.2 {}
T {lvt loads keep the first stage output above the cascodes,
L=4 for 0.36 mV of offset each} 1575 -1105 0 0 0.2 0.2 {}
T {L=1 for gain at fast} 1275 -955 0 0 0.2 0.2 {}
T {W/L=10 for a small vgs} 1275 -765 0 0 0.2 0.2 {}
T {22.5 uA exceeds the tail for clean slewing,
W/L=1.1 for 0.35 V overdrive, a quarter of the thermal noise,
nf=10 since a common centroid needs an even count,
W=6.8 since the generator draws fingers in steps of 10 nm} 1275 -595 0 0 0.2 0.2 {}
T {100 um2 each at the old W/L,
the chopper removes the offset} 1880 -905 0 0 0.2 0.2 {}
T {20 uA, lvt mirror
keeps the tail saturated at slow} 2160 -1175 0 0 0.2 0.2 {}
T {L=6 mirror units of W=0.75 per 2.5 uA,
the sinks' density} 640 25 0 0 0.2 0.2 {}
T {lvt at W/L=4 per 2.5 uA
for tail headroom at slow} 730 -325 0 0 0.2 0.2 {}
T {long diode lifts the folding nodes
to 0.5 V above the sinks' overdrive} 1475 20 0 0 0.2 0.2 {}
T {L=2 diode leaves about 0.3 V
across the L=4 loads} 80 -325 0 0 0.2 0.2 {}
T {minimum inverter makes enb} 2660 -330 0 0 0.2 0.2 {}
T {small switches, en low leaves no current path} 1860 -340 0 0 0.2 0.2 {}
T {input chopper, W=2 on vcmi: 0.3 ns with the 0.7 pF gates} 360 180 0 0 0.2 0.2 {}
T {folding chopper at low impedance, so the sinks sit inside it} 1680 180 0 0 0.2 0.2 {}
T {load chopper at the pmos cascode sources} 3000 180 0 0 0.2 0.2 {}
N 0 -1200 4280 -1200 {lab=vdd}
N 0 -490 4280 -490 {lab=vss}
N 420 -1130 420 -1200 {lab=vdd}
N 420 -1100 320 -1100 {lab=vdd}
N 3860 -1130 3860 -1200 {lab=vdd}
N 3860 -1100 3960 -1100 {lab=vdd}
N 1120 -1130 1120 -1200 {lab=vdd}
N 1120 -1100 1220 -1100 {lab=vdd}
N 1420 -1130 1420 -1200 {lab=vdd}
N 1420 -1100 1520 -1100 {lab=vdd}
N 3160 -1130 3160 -1200 {lab=vdd}
N 3160 -1100 3060 -1100 {lab=vdd}
N 2860 -1130 2860 -1200 {lab=vdd}
N 2860 -1100 2760 -1100 {lab=vdd}
N 2140 -1130 2140 -1200 {lab=vdd}
N 2140 -1100 2240 -1100 {lab=vdd}
N 420 -560 420 -490 {lab=vss}
N 420 -590 320 -590 {lab=vss}
N 3860 -560 3860 -490 {lab=vss}
N 3860 -590 3960 -590 {lab=vss}
N 1120 -560 1120 -490 {lab=vss}
N 1120 -590 1220 -590 {lab=vss}
N 3160 -560 3160 -490 {lab=vss}
N 3160 -590 3060 -590 {lab=vss}
N 1120 -950 1220 -950 {lab=vdd}
N 3160 -950 3060 -950 {lab=vdd}
N 1120 -760 1220 -760 {lab=vss}
N 3160 -760 3060 -760 {lab=vss}
N 1860 -950 1960 -950 {lab=tail}
N 2420 -950 2320 -950 {lab=tail}
N 560 -830 530 -830 {lab=vss}
N 3720 -830 3750 -830 {lab=vss}
N 1120 -1070 1120 -1020 {lab=topa}
N 1420 -1070 1420 -1020 {lab=topa}
N 1420 -1020 1120 -1020 {lab=topa}
N 1120 -920 1120 -790 {lab=firsta}
N 1120 -680 1120 -620 {lab=folda}
N 1860 -920 1860 -680 {lab=folda}
N 1860 -680 1120 -680 {lab=folda}
N 1080 -950 1060 -950 {lab=pcas}
N 1080 -760 1060 -760 {lab=ncas}
N 1080 -590 1060 -590 {lab=ib}
N 1080 -1100 1060 -1100 {lab=firsta}
N 1380 -1100 1360 -1100 {lab=firstb}
N 3160 -1070 3160 -1020 {lab=topb}
N 2860 -1070 2860 -1020 {lab=topb}
N 2860 -1020 3160 -1020 {lab=topb}
N 3160 -920 3160 -790 {lab=firstb}
N 3160 -680 3160 -620 {lab=foldb}
N 2420 -920 2420 -680 {lab=foldb}
N 2420 -680 3160 -680 {lab=foldb}
N 3200 -950 3220 -950 {lab=pcas}
N 3200 -760 3220 -760 {lab=ncas}
N 3200 -590 3220 -590 {lab=ib}
N 3200 -1100 3220 -1100 {lab=firstb}
N 2900 -1100 2920 -1100 {lab=firsta}
N 1860 -980 1860 -1020 {lab=tail}
N 1860 -1020 2420 -1020 {lab=tail}
N 2420 -1020 2420 -980 {lab=tail}
N 2140 -1070 2140 -1020 {lab=tail}
N 2100 -1100 2080 -1100 {lab=pbias}
N 1820 -950 1800 -950 {lab=gatea}
N 2460 -950 2480 -950 {lab=gateb}
N 420 -1070 420 -620 {lab=outp}
N 580 -860 1120 -860 {lab=firsta}
N 580 -800 580 -770 {lab=zeroa}
N 580 -710 420 -710 {lab=outp}
N 660 -860 660 -1100 {lab=firsta}
N 660 -1100 460 -1100 {lab=firsta}
N 460 -590 480 -590 {lab=cmfb}
N 420 -710 260 -710 {lab=outp}
N 3860 -1070 3860 -620 {lab=outn}
N 3700 -860 3160 -860 {lab=firstb}
N 3700 -800 3700 -770 {lab=zerob}
N 3700 -710 3860 -710 {lab=outn}
N 3620 -860 3620 -1100 {lab=firstb}
N 3620 -1100 3820 -1100 {lab=firstb}
N 3820 -590 3800 -590 {lab=cmfb}
N 3860 -710 4020 -710 {lab=outn}
N 0 -360 3500 -360 {lab=vdd}
N 0 80 3500 80 {lab=vss}
N 340 -290 340 -360 {lab=vdd}
N 340 -260 240 -260 {lab=vdd}
N 980 -290 980 -360 {lab=vdd}
N 980 -260 880 -260 {lab=vdd}
N 1280 -290 1280 -360 {lab=vdd}
N 1280 -260 1380 -260 {lab=vdd}
N 340 10 340 80 {lab=vss}
N 340 -20 240 -20 {lab=vss}
N 620 10 620 80 {lab=vss}
N 620 -20 720 -20 {lab=vss}
N 980 10 980 80 {lab=vss}
N 980 -20 1080 -20 {lab=vss}
N 1280 10 1280 80 {lab=vss}
N 1280 -20 1180 -20 {lab=vss}
N 340 -230 340 -50 {lab=pcas}
N 340 -200 420 -200 {lab=pcas}
N 420 -200 420 -260 {lab=pcas}
N 420 -260 380 -260 {lab=pcas}
N 380 -20 580 -20 {lab=ib}
N 620 -50 620 -80 {lab=ib}
N 620 -80 540 -80 {lab=ib}
N 540 -80 540 -20 {lab=ib}
N 620 -80 620 -240 {lab=ib}
N 540 -240 620 -240 {lab=ib}
N 620 -80 940 -80 {lab=ib}
N 940 -80 940 -20 {lab=ib}
N 980 -230 980 -50 {lab=pbias}
N 1020 -260 1240 -260 {lab=pbias}
N 980 -200 1080 -200 {lab=pbias}
N 1080 -200 1080 -260 {lab=pbias}
N 1280 -230 1280 -50 {lab=ncas}
N 1280 -80 1360 -80 {lab=ncas}
N 1360 -80 1360 -20 {lab=ncas}
N 1360 -20 1320 -20 {lab=ncas}
N 1920 -290 1920 -360 {lab=vdd}
N 1920 -260 2020 -260 {lab=vdd}
N 2140 -290 2140 -360 {lab=vdd}
N 2140 -260 2240 -260 {lab=vdd}
N 2360 -290 2360 -360 {lab=vdd}
N 2360 -260 2460 -260 {lab=vdd}
N 2640 -290 2640 -360 {lab=vdd}
N 2640 -260 2740 -260 {lab=vdd}
N 2920 10 2920 80 {lab=vss}
N 2920 -20 3020 -20 {lab=vss}
N 3140 10 3140 80 {lab=vss}
N 3140 -20 3240 -20 {lab=vss}
N 3360 10 3360 80 {lab=vss}
N 3360 -20 3460 -20 {lab=vss}
N 2640 10 2640 80 {lab=vss}
N 2640 -20 2740 -20 {lab=vss}
N 1920 -230 1920 -210 {lab=pbias}
N 2140 -230 2140 -210 {lab=firsta}
N 2360 -230 2360 -210 {lab=firstb}
N 2920 -50 2920 -70 {lab=ib}
N 3140 -50 3140 -70 {lab=cmfb}
N 3360 -50 3360 -70 {lab=ncas}
N 2600 -260 2600 -20 {lab=en}
N 1780 -190 2600 -190 {lab=en}
N 1880 -260 1880 -190 {lab=en}
N 2100 -260 2100 -190 {lab=en}
N 2320 -260 2320 -190 {lab=en}
N 2640 -230 2640 -50 {lab=enb}
N 2640 -90 3320 -90 {lab=enb}
N 2880 -20 2880 -90 {lab=enb}
N 3100 -20 3100 -90 {lab=enb}
N 3320 -20 3320 -90 {lab=enb}
N 420 270 420 240 {lab=inp}
N 420 330 420 360 {lab=gatea}
N 380 300 340 300 {lab=chop_straight}
N 420 300 460 300 {lab=vss}
N 750 270 750 240 {lab=inn}
N 750 330 750 360 {lab=gateb}
N 710 300 670 300 {lab=chop_straight}
N 750 300 790 300 {lab=vss}
N 1080 270 1080 240 {lab=inp}
N 1080 330 1080 360 {lab=gateb}
N 1040 300 1000 300 {lab=chop_cross}
N 1080 300 1120 300 {lab=vss}
N 1410 270 1410 240 {lab=inn}
N 1410 330 1410 360 {lab=gatea}
N 1370 300 1330 300 {lab=chop_cross}
N 1410 300 1450 300 {lab=vss}
N 1740 270 1740 240 {lab=folda}
N 1740 330 1740 360 {lab=casa}
N 1700 300 1660 300 {lab=chop_straight}
N 1740 300 1780 300 {lab=vss}
N 2070 270 2070 240 {lab=foldb}
N 2070 330 2070 360 {lab=casb}
N 2030 300 1990 300 {lab=chop_straight}
N 2070 300 2110 300 {lab=vss}
N 2400 270 2400 240 {lab=folda}
N 2400 330 2400 360 {lab=casb}
N 2360 300 2320 300 {lab=chop_cross}
N 2400 300 2440 300 {lab=vss}
N 2730 270 2730 240 {lab=foldb}
N 2730 330 2730 360 {lab=casa}
N 2690 300 2650 300 {lab=chop_cross}
N 2730 300 2770 300 {lab=vss}
N 3060 270 3060 240 {lab=upa}
N 3060 330 3060 360 {lab=topa}
N 3020 300 2980 300 {lab=chop_straight_b}
N 3060 300 3100 300 {lab=vdd}
N 3390 270 3390 240 {lab=upb}
N 3390 330 3390 360 {lab=topb}
N 3350 300 3310 300 {lab=chop_straight_b}
N 3390 300 3430 300 {lab=vdd}
N 3720 270 3720 240 {lab=upb}
N 3720 330 3720 360 {lab=topa}
N 3680 300 3640 300 {lab=chop_cross_b}
N 3720 300 3760 300 {lab=vdd}
N 4050 270 4050 240 {lab=upa}
N 4050 330 4050 360 {lab=topb}
N 4010 300 3970 300 {lab=chop_cross_b}
N 4050 300 4090 300 {lab=vdd}
C {devices/iopin.sym} 0 -1200 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 0 -490 0 1 {name=p_vss lab=vss}
C {devices/ipin.sym} 1780 -190 0 0 {name=p_en lab=en}
C {devices/ipin.sym} 540 -240 0 0 {name=p_ib lab=ib}
C {devices/ipin.sym} 0 -1310 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} 0 -1270 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} 260 -710 0 1 {name=p_outp lab=outp}
C {devices/opin.sym} 4020 -710 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} 0 -510 0 0 {name=p_cmfb lab=cmfb}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -260 0 0 {name=Menable_p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -20 0 0 {name=Menable_n
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -20 0 0 {name=Moff_ib
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -20 0 0 {name=Moff_cmfb
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -260 0 0 {name=Moff_pbias
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -260 0 0 {name=Moff_firsta
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -260 0 0 {name=Moff_firstb
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3340 -20 0 0 {name=Moff_ncas
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=Mib
L=6
W=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 -20 0 0 {name=Mref_p
L=6
W=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -260 0 1 {name=Mdiode_p
L=2
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -260 0 0 {name=Mref_ncas
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -20 0 1 {name=Mdiode_ncas
L=8.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 360 -20 0 1 {name=Mref_pcas
L=6
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -260 0 1 {name=Mdiode_pcas
L=2
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -1100 0 0 {name=Mtail
L=2
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -950 0 0 {name=Mpair_a
L=0.9
W=112
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -950 0 1 {name=Mpair_b
L=0.9
W=112
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -1100 0 0 {name=Mload1_a
L=4
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1100 0 0 {name=Mload2_a
L=4
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -950 0 0 {name=Mpcas_a
L=1
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -760 0 0 {name=Mncas_a
L=0.5
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -590 0 0 {name=Msink_a
L=6
W=6.8
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 -1100 0 1 {name=Mload1_b
L=4
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 -1100 0 1 {name=Mload2_b
L=4
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 -950 0 1 {name=Mpcas_b
L=1
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -760 0 1 {name=Mncas_b
L=0.5
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -590 0 1 {name=Msink_b
L=6
W=6.8
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -1100 0 1 {name=Mout_a
L=1
W=7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 440 -590 0 1 {name=Msinkout_a
L=2
W=8.4
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 580 -830 0 0 {name=Rzero_a
W=0.35
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -740 0 0 {name=Cmiller_a model=cap_mim_m3_1 W=27.6 L=27.6 MF=2 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 -1100 0 0 {name=Mout_b
L=1
W=7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -590 0 0 {name=Msinkout_b
L=2
W=8.4
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 3700 -830 0 1 {name=Rzero_b
W=0.35
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -740 0 1 {name=Cmiller_b model=cap_mim_m3_1 W=27.6 L=27.6 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1100 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3960 -1100 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -1100 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -1100 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3060 -1100 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2760 -1100 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 -1100 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -590 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3960 -590 2 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -590 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 -590 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -950 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3060 -950 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -760 2 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 -760 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 -950 2 0 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2320 -950 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 530 -830 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3750 -830 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -950 0 0 {name=l20 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1060 -760 0 0 {name=l21 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1060 -590 0 0 {name=l22 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1060 -1100 0 0 {name=l23 sig_type=std_logic lab=firsta}
C {devices/lab_pin.sym} 1360 -1100 0 0 {name=l24 sig_type=std_logic lab=firstb}
C {devices/lab_wire.sym} 1270 -1020 0 1 {name=l25 sig_type=std_logic lab=topa}
C {devices/lab_wire.sym} 1490 -680 0 1 {name=l26 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 3220 -950 2 0 {name=l27 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 3220 -760 2 0 {name=l28 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 3220 -590 2 0 {name=l29 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3220 -1100 2 0 {name=l30 sig_type=std_logic lab=firstb}
C {devices/lab_pin.sym} 2920 -1100 2 0 {name=l31 sig_type=std_logic lab=firsta}
C {devices/lab_wire.sym} 3010 -1020 0 0 {name=l32 sig_type=std_logic lab=topb}
C {devices/lab_wire.sym} 2790 -680 0 0 {name=l33 sig_type=std_logic lab=foldb}
C {devices/lab_wire.sym} 2020 -1020 0 1 {name=l34 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2080 -1100 0 0 {name=l35 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1800 -950 0 0 {name=l36 sig_type=std_logic lab=gatea}
C {devices/lab_pin.sym} 2480 -950 2 0 {name=l37 sig_type=std_logic lab=gateb}
C {devices/lab_wire.sym} 580 -785 0 0 {name=l38 sig_type=std_logic lab=zeroa}
C {devices/lab_wire.sym} 890 -860 0 1 {name=l39 sig_type=std_logic lab=firsta}
C {devices/lab_pin.sym} 480 -590 2 0 {name=l40 sig_type=std_logic lab=cmfb}
C {devices/lab_wire.sym} 3700 -785 0 1 {name=l41 sig_type=std_logic lab=zerob}
C {devices/lab_wire.sym} 3390 -860 0 0 {name=l42 sig_type=std_logic lab=firstb}
C {devices/lab_pin.sym} 3800 -590 0 0 {name=l43 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 0 -360 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 80 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -260 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -260 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -260 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -20 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -20 2 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -20 2 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 -20 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 340 -100 0 0 {name=l53 sig_type=std_logic lab=pcas}
C {devices/lab_wire.sym} 980 -100 0 0 {name=l54 sig_type=std_logic lab=pbias}
C {devices/lab_wire.sym} 1280 -100 0 0 {name=l55 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 2020 -260 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 -260 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2460 -260 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2740 -260 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -20 2 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3240 -20 2 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3460 -20 2 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2740 -20 2 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -210 2 0 {name=l64 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2140 -210 2 0 {name=l65 sig_type=std_logic lab=firsta}
C {devices/lab_pin.sym} 2360 -210 2 0 {name=l66 sig_type=std_logic lab=firstb}
C {devices/lab_pin.sym} 2920 -70 2 0 {name=l67 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3140 -70 2 0 {name=l68 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 3360 -70 2 0 {name=l69 sig_type=std_logic lab=ncas}
C {devices/lab_wire.sym} 2760 -90 0 0 {name=l70 sig_type=std_logic lab=enb}
C {devices/ipin.sym} 0 -1350 0 0 {name=p_chop_straight lab=chop_straight}
C {devices/ipin.sym} 0 -1390 0 0 {name=p_chop_cross lab=chop_cross}
C {devices/ipin.sym} 0 -1430 0 0 {name=p_chop_straight_b lab=chop_straight_b}
C {devices/ipin.sym} 0 -1470 0 0 {name=p_chop_cross_b lab=chop_cross_b}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Min_sa
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 730 300 0 0 {name=Min_sb
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1060 300 0 0 {name=Min_xa
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1390 300 0 0 {name=Min_xb
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1720 300 0 0 {name=Mfold_sa
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2050 300 0 0 {name=Mfold_sb
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2380 300 0 0 {name=Mfold_xa
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2710 300 0 0 {name=Mfold_xb
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3040 300 0 0 {name=Mtop_sa
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3370 300 0 0 {name=Mtop_sb
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3700 300 0 0 {name=Mtop_xa
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4030 300 0 0 {name=Mtop_xb
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 240 0 0 {name=lchop0 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 360 0 0 {name=lchop1 sig_type=std_logic lab=gatea}
C {devices/lab_pin.sym} 340 300 0 0 {name=lchop2 sig_type=std_logic lab=chop_straight}
C {devices/lab_pin.sym} 460 300 2 0 {name=lchop3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 750 240 0 0 {name=lchop4 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 750 360 0 0 {name=lchop5 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 670 300 0 0 {name=lchop6 sig_type=std_logic lab=chop_straight}
C {devices/lab_pin.sym} 790 300 2 0 {name=lchop7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 240 0 0 {name=lchop8 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1080 360 0 0 {name=lchop9 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 1000 300 0 0 {name=lchop10 sig_type=std_logic lab=chop_cross}
C {devices/lab_pin.sym} 1120 300 2 0 {name=lchop11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1410 240 0 0 {name=lchop12 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1410 360 0 0 {name=lchop13 sig_type=std_logic lab=gatea}
C {devices/lab_pin.sym} 1330 300 0 0 {name=lchop14 sig_type=std_logic lab=chop_cross}
C {devices/lab_pin.sym} 1450 300 2 0 {name=lchop15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 240 0 0 {name=lchop16 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 1740 360 0 0 {name=lchop17 sig_type=std_logic lab=casa}
C {devices/lab_pin.sym} 1660 300 0 0 {name=lchop18 sig_type=std_logic lab=chop_straight}
C {devices/lab_pin.sym} 1780 300 2 0 {name=lchop19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2070 240 0 0 {name=lchop20 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 2070 360 0 0 {name=lchop21 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} 1990 300 0 0 {name=lchop22 sig_type=std_logic lab=chop_straight}
C {devices/lab_pin.sym} 2110 300 2 0 {name=lchop23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2400 240 0 0 {name=lchop24 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 2400 360 0 0 {name=lchop25 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} 2320 300 0 0 {name=lchop26 sig_type=std_logic lab=chop_cross}
C {devices/lab_pin.sym} 2440 300 2 0 {name=lchop27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2730 240 0 0 {name=lchop28 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 2730 360 0 0 {name=lchop29 sig_type=std_logic lab=casa}
C {devices/lab_pin.sym} 2650 300 0 0 {name=lchop30 sig_type=std_logic lab=chop_cross}
C {devices/lab_pin.sym} 2770 300 2 0 {name=lchop31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 240 0 0 {name=lchop32 sig_type=std_logic lab=upa}
C {devices/lab_pin.sym} 3060 360 0 0 {name=lchop33 sig_type=std_logic lab=topa}
C {devices/lab_pin.sym} 2980 300 0 0 {name=lchop34 sig_type=std_logic lab=chop_straight_b}
C {devices/lab_pin.sym} 3100 300 2 0 {name=lchop35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3390 240 0 0 {name=lchop36 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 3390 360 0 0 {name=lchop37 sig_type=std_logic lab=topb}
C {devices/lab_pin.sym} 3310 300 0 0 {name=lchop38 sig_type=std_logic lab=chop_straight_b}
C {devices/lab_pin.sym} 3430 300 2 0 {name=lchop39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 240 0 0 {name=lchop40 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 3720 360 0 0 {name=lchop41 sig_type=std_logic lab=topa}
C {devices/lab_pin.sym} 3640 300 0 0 {name=lchop42 sig_type=std_logic lab=chop_cross_b}
C {devices/lab_pin.sym} 3760 300 2 0 {name=lchop43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4050 240 0 0 {name=lchop44 sig_type=std_logic lab=upa}
C {devices/lab_pin.sym} 4050 360 0 0 {name=lchop45 sig_type=std_logic lab=topb}
C {devices/lab_pin.sym} 3970 300 0 0 {name=lchop46 sig_type=std_logic lab=chop_cross_b}
C {devices/lab_pin.sym} 4090 300 2 0 {name=lchop47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -730 0 0 {name=lchop48 sig_type=std_logic lab=casa}
C {devices/lab_pin.sym} 3160 -730 2 0 {name=lchop49 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} 1120 -980 0 0 {name=lchop50 sig_type=std_logic lab=upa}
C {devices/lab_pin.sym} 3160 -980 2 0 {name=lchop51 sig_type=std_logic lab=upb}
