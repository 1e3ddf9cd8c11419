v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 180 0 0 {name=p3 lab=en}
C {opin.sym} -200 220 0 0 {name=p4 lab=ib1}
C {opin.sym} -200 260 0 0 {name=p5 lab=ib2}
C {opin.sym} -200 300 0 0 {name=p6 lab=ib3}
C {opin.sym} -200 340 0 0 {name=p7 lab=vcmi}
C {opin.sym} -200 380 0 0 {name=p8 lab=vocm}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1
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
C {lab_pin.sym} 220 230 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 170 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter, L=0.25 for leakage} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=M2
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
C {lab_pin.sym} 440 170 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 400 200 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=M3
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
C {lab_pin.sym} 660 230 0 1 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 200 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 660 170 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {asleep: mirrors off, pb at vdd} 580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 200 0 0 {name=M4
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
C {lab_pin.sym} 880 170 0 1 {name=l13 sig_type=std_logic lab=na}
C {lab_pin.sym} 840 200 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 880 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=M5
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
C {lab_pin.sym} 1100 170 0 1 {name=l17 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1060 200 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1100 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {asleep: pulled to vss} 1020 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M6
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
C {lab_pin.sym} 1320 170 0 1 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 1280 200 0 0 {name=l22 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 200 0 0 {name=M7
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
C {lab_pin.sym} 1540 170 0 1 {name=l25 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1500 200 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1540 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 200 0 0 {name=M8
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
C {lab_pin.sym} 1760 170 0 1 {name=l29 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1720 200 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1760 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M9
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
C {lab_pin.sym} 220 370 0 1 {name=l33 sig_type=std_logic lab=sy}
C {lab_pin.sym} 180 400 0 0 {name=l34 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M10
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
C {lab_pin.sym} 220 570 0 1 {name=l37 sig_type=std_logic lab=na}
C {lab_pin.sym} 180 600 0 0 {name=l38 sig_type=std_logic lab=na}
C {lab_pin.sym} 220 630 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {weak inversion, K=4 as four instances} 140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=M11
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
C {lab_pin.sym} 440 570 0 1 {name=l41 sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 600 0 0 {name=l42 sig_type=std_logic lab=na}
C {lab_pin.sym} 440 630 0 1 {name=l43 sig_type=std_logic lab=nr}
C {lab_pin.sym} 440 600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=M12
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
C {lab_pin.sym} 660 570 0 1 {name=l45 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 600 0 0 {name=l46 sig_type=std_logic lab=na}
C {lab_pin.sym} 660 630 0 1 {name=l47 sig_type=std_logic lab=nr}
C {lab_pin.sym} 660 600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 600 0 0 {name=M13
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
C {lab_pin.sym} 880 570 0 1 {name=l49 sig_type=std_logic lab=pb}
C {lab_pin.sym} 840 600 0 0 {name=l50 sig_type=std_logic lab=na}
C {lab_pin.sym} 880 630 0 1 {name=l51 sig_type=std_logic lab=nr}
C {lab_pin.sym} 880 600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=M14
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
C {lab_pin.sym} 1100 570 0 1 {name=l53 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1060 600 0 0 {name=l54 sig_type=std_logic lab=na}
C {lab_pin.sym} 1100 630 0 1 {name=l55 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1100 600 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 600 0 0 {name=R1
W=0.35
L=48.12
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 570 0 1 {name=l57 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1300 630 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 600 0 0 {name=l59 sig_type=std_logic lab=vss}
T {44 k: 1 uA a branch from n Vt ln 4} 1240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 600 0 0 {name=M15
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
C {lab_pin.sym} 1540 630 0 1 {name=l60 sig_type=std_logic lab=na}
C {lab_pin.sym} 1500 600 0 0 {name=l61 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1540 570 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 600 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {pfet unit W=1 L=2 carries 0.5 uA, separate instances} 1460 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 600 0 0 {name=M16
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
C {lab_pin.sym} 1760 630 0 1 {name=l64 sig_type=std_logic lab=na}
C {lab_pin.sym} 1720 600 0 0 {name=l65 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1760 570 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 600 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M17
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
C {lab_pin.sym} 220 830 0 1 {name=l68 sig_type=std_logic lab=pb}
C {lab_pin.sym} 180 800 0 0 {name=l69 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 770 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 800 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=M18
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
C {lab_pin.sym} 440 830 0 1 {name=l72 sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 800 0 0 {name=l73 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 770 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 800 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M19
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
C {lab_pin.sym} 220 970 0 1 {name=l76 sig_type=std_logic lab=sy}
C {lab_pin.sym} 180 1000 0 0 {name=l77 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 220 1030 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l79 sig_type=std_logic lab=vss}
T {weak pull-down, gate at vocm, well under the 2 uA of the mirror} 140 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1000 0 0 {name=M20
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
C {lab_pin.sym} 440 1030 0 1 {name=l80 sig_type=std_logic lab=sy}
C {lab_pin.sym} 400 1000 0 0 {name=l81 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 970 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1000 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {running mirror holds sy high} 360 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1000 0 0 {name=M21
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
C {lab_pin.sym} 660 1030 0 1 {name=l84 sig_type=std_logic lab=sy}
C {lab_pin.sym} 620 1000 0 0 {name=l85 sig_type=std_logic lab=pb}
C {lab_pin.sym} 660 970 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1000 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1000 0 0 {name=M22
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
C {lab_pin.sym} 880 1030 0 1 {name=l88 sig_type=std_logic lab=sy}
C {lab_pin.sym} 840 1000 0 0 {name=l89 sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 970 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1000 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1000 0 0 {name=M23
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
C {lab_pin.sym} 1100 1030 0 1 {name=l92 sig_type=std_logic lab=sy}
C {lab_pin.sym} 1060 1000 0 0 {name=l93 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1100 970 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1000 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=M24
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
C {lab_pin.sym} 1320 1030 0 1 {name=l96 sig_type=std_logic lab=na}
C {lab_pin.sym} 1280 1000 0 0 {name=l97 sig_type=std_logic lab=sy}
C {lab_pin.sym} 1320 970 0 1 {name=l98 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1320 1000 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {sy low kicks current into the core, fed through the enable switch} 1240 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M25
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
C {lab_pin.sym} 220 1230 0 1 {name=l100 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 180 1200 0 0 {name=l101 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 1170 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1200 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {10 units, 5 uA} 140 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=M26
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
C {lab_pin.sym} 440 1230 0 1 {name=l104 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 400 1200 0 0 {name=l105 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 1170 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1200 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 1200 0 0 {name=M27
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
C {lab_pin.sym} 660 1230 0 1 {name=l108 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 620 1200 0 0 {name=l109 sig_type=std_logic lab=pb}
C {lab_pin.sym} 660 1170 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1200 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1200 0 0 {name=M28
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
C {lab_pin.sym} 880 1230 0 1 {name=l112 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 840 1200 0 0 {name=l113 sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 1170 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1200 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1200 0 0 {name=M29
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
C {lab_pin.sym} 1100 1230 0 1 {name=l116 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1060 1200 0 0 {name=l117 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1100 1170 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1200 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=M30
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
C {lab_pin.sym} 1320 1230 0 1 {name=l120 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1280 1200 0 0 {name=l121 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1320 1170 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1200 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1200 0 0 {name=M31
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
C {lab_pin.sym} 1540 1230 0 1 {name=l124 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1500 1200 0 0 {name=l125 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1540 1170 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1200 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1740 1200 0 0 {name=M32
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
C {lab_pin.sym} 1760 1230 0 1 {name=l128 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1720 1200 0 0 {name=l129 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1760 1170 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 1200 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=M33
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
C {lab_pin.sym} 220 1430 0 1 {name=l132 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 180 1400 0 0 {name=l133 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 1370 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1400 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1400 0 0 {name=M34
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
C {lab_pin.sym} 440 1430 0 1 {name=l136 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 400 1400 0 0 {name=l137 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 1370 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1400 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 1400 0 0 {name=M35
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
C {lab_pin.sym} 660 1430 0 1 {name=l140 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 620 1400 0 0 {name=l141 sig_type=std_logic lab=pb}
C {lab_pin.sym} 660 1370 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1400 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {5 units, 2.5 uA} 580 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 1400 0 0 {name=M36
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
C {lab_pin.sym} 880 1430 0 1 {name=l144 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 840 1400 0 0 {name=l145 sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 1370 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1400 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1400 0 0 {name=M37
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
C {lab_pin.sym} 1100 1430 0 1 {name=l148 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1060 1400 0 0 {name=l149 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1100 1370 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1400 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=M38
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
C {lab_pin.sym} 1320 1430 0 1 {name=l152 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1280 1400 0 0 {name=l153 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1320 1370 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1400 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1400 0 0 {name=M39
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
C {lab_pin.sym} 1540 1430 0 1 {name=l156 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1500 1400 0 0 {name=l157 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1540 1370 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1400 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1740 1400 0 0 {name=M40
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
C {lab_pin.sym} 1760 1430 0 1 {name=l160 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 1720 1400 0 0 {name=l161 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1760 1370 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 1400 0 1 {name=l163 sig_type=std_logic lab=vdd}
T {5 units, 2.5 uA spare} 1680 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=M41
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
C {lab_pin.sym} 220 1630 0 1 {name=l164 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 180 1600 0 0 {name=l165 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 1570 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1600 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1600 0 0 {name=M42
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
C {lab_pin.sym} 440 1630 0 1 {name=l168 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 400 1600 0 0 {name=l169 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 1570 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1600 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 1600 0 0 {name=M43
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
C {lab_pin.sym} 660 1630 0 1 {name=l172 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 620 1600 0 0 {name=l173 sig_type=std_logic lab=pb}
C {lab_pin.sym} 660 1570 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1600 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1600 0 0 {name=M44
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
C {lab_pin.sym} 880 1630 0 1 {name=l176 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 840 1600 0 0 {name=l177 sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 1570 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1600 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=M45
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
C {lab_pin.sym} 220 1830 0 1 {name=l180 sig_type=std_logic lab=vg}
C {lab_pin.sym} 180 1800 0 0 {name=l181 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 1770 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1800 0 1 {name=l183 sig_type=std_logic lab=vdd}
T {replica branch 1 uA} 140 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1800 0 0 {name=M46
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
C {lab_pin.sym} 440 1830 0 1 {name=l184 sig_type=std_logic lab=vg}
C {lab_pin.sym} 400 1800 0 0 {name=l185 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 1770 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1800 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 1800 0 0 {name=M47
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
C {lab_pin.sym} 660 1770 0 1 {name=l188 sig_type=std_logic lab=vg}
C {lab_pin.sym} 620 1800 0 0 {name=l189 sig_type=std_logic lab=vg}
C {lab_pin.sym} 660 1830 0 1 {name=l190 sig_type=std_logic lab=vr}
C {lab_pin.sym} 660 1800 0 1 {name=l191 sig_type=std_logic lab=vss}
T {same density as the follower} 580 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 860 1800 0 0 {name=R2
W=0.35
L=273.44
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 860 1770 0 1 {name=l192 sig_type=std_logic lab=vr}
C {lab_pin.sym} 860 1830 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1800 0 0 {name=l194 sig_type=std_logic lab=vss}
T {250 k sets vcmi near 0.25 V} 800 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1800 0 0 {name=M48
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
C {lab_pin.sym} 1100 1830 0 1 {name=l195 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 1800 0 0 {name=l196 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1100 1770 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1800 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {follower current 2 uA} 1020 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1800 0 0 {name=M49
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
C {lab_pin.sym} 1320 1830 0 1 {name=l199 sig_type=std_logic lab=x}
C {lab_pin.sym} 1280 1800 0 0 {name=l200 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1320 1770 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1800 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1800 0 0 {name=M50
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
C {lab_pin.sym} 1540 1830 0 1 {name=l203 sig_type=std_logic lab=x}
C {lab_pin.sym} 1500 1800 0 0 {name=l204 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1540 1770 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1800 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1740 1800 0 0 {name=M51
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
C {lab_pin.sym} 1760 1830 0 1 {name=l207 sig_type=std_logic lab=x}
C {lab_pin.sym} 1720 1800 0 0 {name=l208 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1760 1770 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 1800 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=M52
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
C {lab_pin.sym} 220 1970 0 1 {name=l211 sig_type=std_logic lab=x}
C {lab_pin.sym} 180 2000 0 0 {name=l212 sig_type=std_logic lab=vg}
C {lab_pin.sym} 220 2030 0 1 {name=l213 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 220 2000 0 1 {name=l214 sig_type=std_logic lab=vss}
T {follower, replica density} 140 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2000 0 0 {name=M53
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
C {lab_pin.sym} 440 1970 0 1 {name=l215 sig_type=std_logic lab=x}
C {lab_pin.sym} 400 2000 0 0 {name=l216 sig_type=std_logic lab=vg}
C {lab_pin.sym} 440 2030 0 1 {name=l217 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 440 2000 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 2000 0 0 {name=M54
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
C {lab_pin.sym} 660 1970 0 1 {name=l219 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 620 2000 0 0 {name=l220 sig_type=std_logic lab=x}
C {lab_pin.sym} 660 2030 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2000 0 1 {name=l222 sig_type=std_logic lab=vss}
T {shunt device sinks the S refresh charge} 580 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 2000 0 0 {name=M55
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
C {lab_pin.sym} 880 2030 0 1 {name=l223 sig_type=std_logic lab=y}
C {lab_pin.sym} 840 2000 0 0 {name=l224 sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 1970 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2000 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {sourcing follower current 0.5 uA} 800 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2000 0 0 {name=M56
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
C {lab_pin.sym} 1100 1970 0 1 {name=l227 sig_type=std_logic lab=y}
C {lab_pin.sym} 1060 2000 0 0 {name=l228 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1100 2030 0 1 {name=l229 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1100 2000 0 1 {name=l230 sig_type=std_logic lab=vss}
T {twice the replica density, 25 mV dead zone} 1020 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2000 0 0 {name=M57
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
C {lab_pin.sym} 1320 2030 0 1 {name=l231 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1280 2000 0 0 {name=l232 sig_type=std_logic lab=y}
C {lab_pin.sym} 1320 1970 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2000 0 1 {name=l234 sig_type=std_logic lab=vdd}
T {sources the S refresh charge} 1240 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2000 0 0 {name=M58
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
C {lab_pin.sym} 1540 2030 0 1 {name=l235 sig_type=std_logic lab=y}
C {lab_pin.sym} 1500 2000 0 0 {name=l236 sig_type=std_logic lab=en}
C {lab_pin.sym} 1540 1970 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 2000 0 1 {name=l238 sig_type=std_logic lab=vdd}
T {asleep: source device off} 1460 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 2000 0 0 {name=M59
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
C {lab_pin.sym} 1760 2030 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 2000 0 0 {name=l240 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1760 1970 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 2000 0 1 {name=l242 sig_type=std_logic lab=vdd}
T {decoupling, gate capacitance to vdd since 0.25 V is below an nfet threshold} 1680 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2200 0 0 {name=M60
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
C {lab_pin.sym} 220 2230 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 2200 0 0 {name=l244 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 220 2170 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2200 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=M61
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
C {lab_pin.sym} 220 2430 0 1 {name=l247 sig_type=std_logic lab=vt}
C {lab_pin.sym} 180 2400 0 0 {name=l248 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 2370 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2400 0 1 {name=l250 sig_type=std_logic lab=vdd}
T {stack switch} 140 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2400 0 0 {name=M62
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
C {lab_pin.sym} 440 2430 0 1 {name=l251 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 400 2400 0 0 {name=l252 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 440 2370 0 1 {name=l253 sig_type=std_logic lab=vt}
C {lab_pin.sym} 440 2400 0 1 {name=l254 sig_type=std_logic lab=vdd}
T {short diodes: the stack is vocm's only drive, and each refresh of a common-mode loop dumps its error charge here} 360 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2400 0 0 {name=M63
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
C {lab_pin.sym} 660 2370 0 1 {name=l255 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 620 2400 0 0 {name=l256 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 660 2430 0 1 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2400 0 1 {name=l258 sig_type=std_logic lab=vss}
