v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L=0.5 for leakage at fast while asleep} 1160 50 0 0 0.2 0.2 {}
T {lvt pair for vdd/2 at slow} 1360 -110 0 0 0.2 0.2 {}
T {cross-coupled pair} 950 -470 0 0 0.2 0.2 {}
T {precharge while clk is low} 100 -590 0 0 0.2 0.2 {}
T {equal load on dp and dn in every state,
L=0.35 for leakage} 2120 -590 0 0 0.2 0.2 {}
T {nor latch holds through precharge} 2560 -590 0 0 0.2 0.2 {}
T {skewed so the hold state is
never balanced} 2900 -60 0 0 0.2 0.2 {}
N 0 -620 4240 -620 {lab=vdd}
N 0 160 4240 160 {lab=vss}
N 840 -530 840 -620 {lab=vdd}
N 1160 -530 1160 -620 {lab=vdd}
N 480 -530 480 -620 {lab=vdd}
N 1520 -530 1520 -620 {lab=vdd}
N 140 -530 140 -620 {lab=vdd}
N 1860 -530 1860 -620 {lab=vdd}
N 2100 -530 2100 -620 {lab=vdd}
N 2540 -530 2540 -620 {lab=vdd}
N 3280 -530 3280 -620 {lab=vdd}
N 3720 -530 3720 -620 {lab=vdd}
N 1000 90 1000 160 {lab=vss}
N 2100 -70 2100 160 {lab=vss}
N 2540 -70 2540 160 {lab=vss}
N 2860 -70 2860 160 {lab=vss}
N 3280 -70 3280 160 {lab=vss}
N 3720 -70 3720 160 {lab=vss}
N 4040 -70 4040 160 {lab=vss}
N 840 -500 740 -500 {lab=vdd}
N 1160 -500 1260 -500 {lab=vdd}
N 480 -500 580 -500 {lab=vdd}
N 1520 -500 1420 -500 {lab=vdd}
N 140 -500 240 -500 {lab=vdd}
N 1860 -500 1760 -500 {lab=vdd}
N 2100 -500 2200 -500 {lab=vdd}
N 2540 -500 2640 -500 {lab=vdd}
N 3280 -500 3380 -500 {lab=vdd}
N 3720 -500 3820 -500 {lab=vdd}
N 2540 -340 2480 -340 {lab=vdd}
N 3720 -340 3660 -340 {lab=vdd}
N 1000 60 1100 60 {lab=vss}
N 2100 -100 2200 -100 {lab=vss}
N 2540 -100 2640 -100 {lab=vss}
N 2860 -100 2760 -100 {lab=vss}
N 3280 -100 3380 -100 {lab=vss}
N 3720 -100 3820 -100 {lab=vss}
N 4040 -100 3940 -100 {lab=vss}
N 840 -260 740 -260 {lab=vss}
N 1160 -260 1260 -260 {lab=vss}
N 840 -100 900 -100 {lab=vss}
N 1160 -100 1100 -100 {lab=vss}
N 880 -500 880 -260 {lab=dn}
N 1120 -500 1120 -260 {lab=dp}
N 840 -470 840 -290 {lab=dp}
N 1160 -470 1160 -290 {lab=dn}
N 880 -400 1160 -400 {lab=dn}
N 1120 -340 840 -340 {lab=dp}
N 480 -470 480 -340 {lab=dp}
N 480 -340 840 -340 {lab=dp}
N 1520 -470 1520 -400 {lab=dn}
N 1520 -400 1160 -400 {lab=dn}
N 140 -470 140 -180 {lab=xp}
N 140 -180 840 -180 {lab=xp}
N 1860 -470 1860 -180 {lab=xn}
N 1860 -180 1160 -180 {lab=xn}
N 440 -500 420 -500 {lab=clk}
N 1560 -500 1580 -500 {lab=clk}
N 100 -500 80 -500 {lab=clk}
N 1900 -500 1920 -500 {lab=clk}
N 840 -230 840 -130 {lab=xp}
N 1160 -230 1160 -130 {lab=xn}
N 840 -70 840 -20 {lab=tail}
N 840 -20 1160 -20 {lab=tail}
N 1160 -20 1160 -70 {lab=tail}
N 1000 30 1000 -20 {lab=tail}
N 0 -100 800 -100 {lab=inp}
N 1200 -100 1220 -100 {lab=inn}
N 0 60 960 60 {lab=clk}
N 2060 -500 2060 -100 {lab=dn}
N 2060 -300 2020 -300 {lab=dn}
N 2100 -470 2100 -130 {lab=dnb}
N 2100 -300 2420 -300 {lab=dnb}
N 2500 -500 2420 -500 {lab=dnb}
N 2420 -500 2420 -100 {lab=dnb}
N 2420 -100 2500 -100 {lab=dnb}
N 2540 -470 2540 -370 {lab=sq}
N 2540 -310 2540 -130 {lab=q}
N 2860 -130 2860 -200 {lab=q}
N 2860 -200 2540 -200 {lab=q}
N 2860 -200 3060 -200 {lab=q}
N 2580 -340 2600 -340 {lab=qb}
N 2900 -100 2920 -100 {lab=qb}
N 3240 -500 3240 -100 {lab=dp}
N 3240 -300 3200 -300 {lab=dp}
N 3280 -470 3280 -130 {lab=dpb}
N 3280 -300 3600 -300 {lab=dpb}
N 3680 -500 3600 -500 {lab=dpb}
N 3600 -500 3600 -100 {lab=dpb}
N 3600 -100 3680 -100 {lab=dpb}
N 3720 -470 3720 -370 {lab=sqb}
N 3720 -310 3720 -130 {lab=qb}
N 4040 -130 4040 -200 {lab=qb}
N 4040 -200 3720 -200 {lab=qb}
N 4040 -200 4240 -200 {lab=qb}
N 3760 -340 3780 -340 {lab=q}
N 4080 -100 4100 -100 {lab=q}
C {devices/iopin.sym} 0 -620 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 160 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 0 -100 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 0 -60 0 0 {name=p5 lab=inn}
C {devices/opin.sym} 3060 -200 0 0 {name=p6 lab=q}
C {devices/opin.sym} 4240 -200 0 0 {name=p7 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 980 60 0 0 {name=M1
L=0.5
W=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -100 0 0 {name=M2
L=0.5
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -100 0 1 {name=M3
L=0.5
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 860 -260 0 1 {name=M4
L=0.3
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1140 -260 0 0 {name=M5
L=0.3
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 860 -500 0 1 {name=M6
L=0.3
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
C {sky130_fd_pr/pfet_01v8.sym} 1140 -500 0 0 {name=M7
L=0.3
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -500 0 0 {name=M8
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
C {sky130_fd_pr/pfet_01v8.sym} 1540 -500 0 1 {name=M9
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
C {sky130_fd_pr/pfet_01v8.sym} 120 -500 0 0 {name=M10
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
C {sky130_fd_pr/pfet_01v8.sym} 1880 -500 0 1 {name=M11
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
C {sky130_fd_pr/pfet_01v8.sym} 3260 -500 0 0 {name=M12
L=0.35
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
C {sky130_fd_pr/nfet_01v8.sym} 3260 -100 0 0 {name=M13
L=0.35
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 2080 -500 0 0 {name=M14
L=0.35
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
C {sky130_fd_pr/nfet_01v8.sym} 2080 -100 0 0 {name=M15
L=0.35
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 2520 -500 0 0 {name=M16
L=0.35
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} 2560 -340 0 1 {name=M17
L=0.35
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 2520 -100 0 0 {name=M18
L=0.35
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2880 -100 0 1 {name=M19
L=0.35
W=0.7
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
C {sky130_fd_pr/pfet_01v8.sym} 3700 -500 0 0 {name=M20
L=0.35
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} 3740 -340 0 1 {name=M21
L=0.35
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 3700 -100 0 0 {name=M22
L=0.35
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 4060 -100 0 1 {name=M23
L=0.35
W=0.5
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
C {devices/lab_pin.sym} 740 -500 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 -500 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -500 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -500 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -500 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 -500 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2640 -500 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 -500 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 -500 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -340 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3660 -340 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 60 2 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 -100 2 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 -100 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2760 -100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 -100 2 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 -100 2 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3940 -100 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -260 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -260 2 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -100 2 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -100 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l24 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1580 -500 2 0 {name=l25 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l26 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1920 -500 2 0 {name=l27 sig_type=std_logic lab=clk}
C {devices/lab_wire.sym} 490 -180 0 1 {name=l28 sig_type=std_logic lab=xp}
C {devices/lab_wire.sym} 1510 -180 0 0 {name=l29 sig_type=std_logic lab=xn}
C {devices/lab_wire.sym} 600 -340 0 1 {name=l30 sig_type=std_logic lab=dp}
C {devices/lab_wire.sym} 1400 -400 0 0 {name=l31 sig_type=std_logic lab=dn}
C {devices/lab_wire.sym} 920 -20 0 1 {name=l32 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 -100 2 0 {name=l33 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l34 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2600 -340 2 0 {name=l35 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2920 -100 2 0 {name=l36 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3200 -300 0 0 {name=l37 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 3780 -340 2 0 {name=l38 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4100 -100 2 0 {name=l39 sig_type=std_logic lab=q}
C {devices/lab_wire.sym} 2200 -300 0 1 {name=l40 sig_type=std_logic lab=dnb}
C {devices/lab_wire.sym} 3380 -300 0 1 {name=l41 sig_type=std_logic lab=dpb}
C {devices/lab_wire.sym} 2540 -400 0 1 {name=l42 sig_type=std_logic lab=sq}
C {devices/lab_wire.sym} 3720 -400 0 1 {name=l43 sig_type=std_logic lab=sqb}
