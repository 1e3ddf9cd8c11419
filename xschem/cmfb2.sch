v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=p1}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=p2}
C {devices/ipin.sym} -550 -480 0 0 {name=p_rst lab=rst}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=outp}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=vocm}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=vbref}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=cmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=outp}
T {sense, bottom plate on the output} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=ap}
T {refresh equal to sense for 5 cycle convergence} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=an}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M1
L=0.15
W=0.5
nf=1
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {lvt to pass vocm at slow} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M2
L=0.15
W=0.5
nf=1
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
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l15 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M3
L=0.15
W=0.5
nf=1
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
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 290 0 0 {name=l19 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 20 260 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 260 0 0 {name=M4
L=0.15
W=0.5
nf=1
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
C {devices/lab_pin.sym} 320 230 0 0 {name=l21 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 280 260 0 0 {name=l22 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 320 290 0 0 {name=l23 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 320 260 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=M5
L=0.15
W=0.5
nf=1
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
C {devices/lab_pin.sym} 620 230 0 0 {name=l25 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 580 260 0 0 {name=l26 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 620 290 0 0 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 260 0 0 {name=l28 sig_type=std_logic lab=vss}
T {output swing needs both devices} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 260 0 0 {name=M6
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 290 0 0 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 880 260 0 0 {name=l30 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 920 230 0 0 {name=l31 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 920 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 260 0 0 {name=M7
L=0.15
W=0.5
nf=1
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
C {devices/lab_pin.sym} 1220 230 0 0 {name=l33 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l34 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l35 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 260 0 0 {name=M8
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l38 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l39 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M9
L=0.15
W=0.5
nf=1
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
C {devices/lab_pin.sym} 20 490 0 0 {name=l41 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 550 0 0 {name=l43 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 20 520 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 520 0 0 {name=M10
L=0.15
W=0.5
nf=1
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
C {devices/lab_pin.sym} 320 490 0 0 {name=l45 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 280 520 0 0 {name=l46 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 320 550 0 0 {name=l47 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 320 520 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=M11
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 620 550 0 0 {name=l49 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 580 520 0 0 {name=l50 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 620 490 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 520 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=M12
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
C {devices/lab_pin.sym} 920 490 0 0 {name=l53 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 880 520 0 0 {name=l54 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 920 550 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 520 0 0 {name=l56 sig_type=std_logic lab=vss}
T {reset preset: p1 and rst join the preset caps to the sense caps} 2160 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -900 0 0 {name=Mgate_pa
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 2220 -930 2 0 {name=l57 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 2180 -900 0 0 {name=l58 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2220 -870 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -900 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2350 -900 0 0 {name=Mgate_pb
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 2370 -930 2 0 {name=l61 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 2330 -900 0 0 {name=l62 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2370 -870 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2370 -900 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -780 0 0 {name=Mgate_na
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -810 2 0 {name=l65 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 2180 -780 0 0 {name=l66 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2220 -750 2 0 {name=l67 sig_type=std_logic lab=gatemid}
C {devices/lab_pin.sym} 2220 -780 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -680 0 0 {name=Mgate_nb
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -710 2 0 {name=l69 sig_type=std_logic lab=gatemid}
C {devices/lab_pin.sym} 2180 -680 0 0 {name=l70 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2220 -650 2 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -680 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -900 0 0 {name=Mpreset_invp
L=0.35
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
C {devices/lab_pin.sym} 2520 -930 2 0 {name=l73 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 2480 -900 0 0 {name=l74 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 2520 -870 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -900 2 0 {name=l76 sig_type=std_logic lab=vdd}
T {standard pfet: it is off while asleep, where an lvt one leaks 0.4 uA at fast} 2460 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -780 0 0 {name=Mpreset_invn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -810 2 0 {name=l77 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 2480 -780 0 0 {name=l78 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 2520 -750 2 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -780 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -450 0 0 {name=Cpreset_p model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -480 2 0 {name=l81 sig_type=std_logic lab=pcp}
C {devices/lab_pin.sym} 2200 -420 2 0 {name=l82 sig_type=std_logic lab=pop}
T {four times sense, so a reset refresh leaves a sixth of the error} 2240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -250 0 0 {name=Mpreset_out_np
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -280 2 0 {name=l83 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l84 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 2420 -220 2 0 {name=l85 sig_type=std_logic lab=pop}
C {devices/lab_pin.sym} 2420 -250 2 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2550 -250 0 0 {name=Mpreset_out_pp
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2570 -280 2 0 {name=l87 sig_type=std_logic lab=pop}
C {devices/lab_pin.sym} 2530 -250 0 0 {name=l88 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 2570 -220 2 0 {name=l89 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2570 -250 2 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -550 0 0 {name=Mpreset_cmfb_p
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -580 2 0 {name=l91 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2380 -550 0 0 {name=l92 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 2420 -520 2 0 {name=l93 sig_type=std_logic lab=pcp}
C {devices/lab_pin.sym} 2420 -550 2 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -100 0 0 {name=Mpreset_vocm_p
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -130 2 0 {name=l95 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l96 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2420 -70 2 0 {name=l97 sig_type=std_logic lab=pop}
C {devices/lab_pin.sym} 2420 -100 2 0 {name=l98 sig_type=std_logic lab=vss}
T {held at vocm - vbref every p2} 2360 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -550 0 0 {name=Mpreset_vbref_p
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -580 2 0 {name=l99 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 2680 -550 0 0 {name=l100 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2720 -520 2 0 {name=l101 sig_type=std_logic lab=pcp}
C {devices/lab_pin.sym} 2720 -550 2 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -450 0 0 {name=Cpreset_n model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -480 2 0 {name=l103 sig_type=std_logic lab=pcn}
C {devices/lab_pin.sym} 3100 -420 2 0 {name=l104 sig_type=std_logic lab=pon}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -250 0 0 {name=Mpreset_out_nn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -280 2 0 {name=l105 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3280 -250 0 0 {name=l106 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 3320 -220 2 0 {name=l107 sig_type=std_logic lab=pon}
C {devices/lab_pin.sym} 3320 -250 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3450 -250 0 0 {name=Mpreset_out_pn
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3470 -280 2 0 {name=l109 sig_type=std_logic lab=pon}
C {devices/lab_pin.sym} 3430 -250 0 0 {name=l110 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 3470 -220 2 0 {name=l111 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3470 -250 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -550 0 0 {name=Mpreset_cmfb_n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -580 2 0 {name=l113 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 3280 -550 0 0 {name=l114 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 3320 -520 2 0 {name=l115 sig_type=std_logic lab=pcn}
C {devices/lab_pin.sym} 3320 -550 2 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -100 0 0 {name=Mpreset_vocm_n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -130 2 0 {name=l117 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 3280 -100 0 0 {name=l118 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3320 -70 2 0 {name=l119 sig_type=std_logic lab=pon}
C {devices/lab_pin.sym} 3320 -100 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -550 0 0 {name=Mpreset_vbref_n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -580 2 0 {name=l121 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 3580 -550 0 0 {name=l122 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3620 -520 2 0 {name=l123 sig_type=std_logic lab=pcn}
C {devices/lab_pin.sym} 3620 -550 2 0 {name=l124 sig_type=std_logic lab=vss}
