v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=q}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {L=0.5 for leakage at fast while asleep} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {lvt pair for vdd/2 at slow} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {cross-coupled pair} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M7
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
C {devices/lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=M8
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
C {devices/lab_pin.sym} 320 290 0 0 {name=l29 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 280 260 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {precharge while clk is low} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=M9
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
C {devices/lab_pin.sym} 620 290 0 0 {name=l33 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 580 260 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 230 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 260 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=M10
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
C {devices/lab_pin.sym} 920 290 0 0 {name=l37 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 880 260 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 230 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 260 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M11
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
C {devices/lab_pin.sym} 1220 290 0 0 {name=l41 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M12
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
C {devices/lab_pin.sym} 1520 290 0 0 {name=l45 sig_type=std_logic lab=dpb}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l46 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {equal load on dp and dn in every state, L=0.35 for leakage} 1560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M13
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
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 sig_type=std_logic lab=dpb}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 20 550 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=M14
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
C {devices/lab_pin.sym} 320 550 0 0 {name=l53 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 280 520 0 0 {name=l54 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 320 490 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 520 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M15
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
C {devices/lab_pin.sym} 620 490 0 0 {name=l57 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 580 520 0 0 {name=l58 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 620 550 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=M16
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
C {devices/lab_pin.sym} 920 550 0 0 {name=l61 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 880 520 0 0 {name=l62 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 920 490 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 520 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {nor latch holds through precharge} 960 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=M17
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
C {devices/lab_pin.sym} 1220 550 0 0 {name=l65 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l66 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l67 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=M18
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
C {devices/lab_pin.sym} 1520 490 0 0 {name=l69 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l70 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M19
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
C {devices/lab_pin.sym} 20 750 0 0 {name=l73 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 810 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l76 sig_type=std_logic lab=vss}
T {skewed so the hold state is never balanced} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=M20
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
C {devices/lab_pin.sym} 320 810 0 0 {name=l77 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 280 780 0 0 {name=l78 sig_type=std_logic lab=dpb}
C {devices/lab_pin.sym} 320 750 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 780 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=M21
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
C {devices/lab_pin.sym} 620 810 0 0 {name=l81 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 580 780 0 0 {name=l82 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 750 0 0 {name=l83 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 620 780 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=M22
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
C {devices/lab_pin.sym} 920 750 0 0 {name=l85 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 880 780 0 0 {name=l86 sig_type=std_logic lab=dpb}
C {devices/lab_pin.sym} 920 810 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 780 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=M23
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
C {devices/lab_pin.sym} 1220 750 0 0 {name=l89 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l90 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l92 sig_type=std_logic lab=vss}
