v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 180 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 220 0 0 {name=p4 lab=en}
C {opin.sym} -200 260 0 0 {name=p5 lab=p1}
C {opin.sym} -200 300 0 0 {name=p6 lab=p1b}
C {opin.sym} -200 340 0 0 {name=p7 lab=p1e}
C {opin.sym} -200 380 0 0 {name=p8 lab=p1eb}
C {opin.sym} -200 420 0 0 {name=p9 lab=p2}
C {opin.sym} -200 460 0 0 {name=p10 lab=p2b}
C {opin.sym} -200 500 0 0 {name=p11 lab=p2e}
C {opin.sym} -200 540 0 0 {name=p12 lab=p2eb}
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
T {enable gates the clock at the input, so nothing toggles asleep} 140 245 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 660 230 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 200 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 660 170 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 200 0 0 {name=M4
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
C {lab_pin.sym} 880 230 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 840 200 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 880 170 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 200 0 0 {name=M5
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
C {lab_pin.sym} 1100 230 0 1 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 200 0 0 {name=l18 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 1100 170 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M6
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
C {lab_pin.sym} 1320 170 0 1 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 200 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 230 0 1 {name=l23 sig_type=std_logic lab=n1_n0}
C {lab_pin.sym} 1320 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 200 0 0 {name=M7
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
C {lab_pin.sym} 1540 170 0 1 {name=l25 sig_type=std_logic lab=n1_n0}
C {lab_pin.sym} 1500 200 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1540 230 0 1 {name=l27 sig_type=std_logic lab=n1_n1}
C {lab_pin.sym} 1540 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 200 0 0 {name=M8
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
C {lab_pin.sym} 1760 170 0 1 {name=l29 sig_type=std_logic lab=n1_n1}
C {lab_pin.sym} 1720 200 0 0 {name=l30 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 1760 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M9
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
C {lab_pin.sym} 220 430 0 1 {name=l33 sig_type=std_logic lab=c2_p0}
C {lab_pin.sym} 180 400 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 370 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {enb next to the output: clk toggling asleep charges no node twice} 140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=M10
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
C {lab_pin.sym} 440 430 0 1 {name=l37 sig_type=std_logic lab=c2}
C {lab_pin.sym} 400 400 0 0 {name=l38 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 370 0 1 {name=l39 sig_type=std_logic lab=c2_p0}
C {lab_pin.sym} 440 400 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=M11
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
C {lab_pin.sym} 660 370 0 1 {name=l41 sig_type=std_logic lab=c2}
C {lab_pin.sym} 620 400 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 660 430 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 400 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 400 0 0 {name=M12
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
C {lab_pin.sym} 880 370 0 1 {name=l45 sig_type=std_logic lab=c2}
C {lab_pin.sym} 840 400 0 0 {name=l46 sig_type=std_logic lab=enb}
C {lab_pin.sym} 880 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 400 0 0 {name=M13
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
C {lab_pin.sym} 1100 430 0 1 {name=l49 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1060 400 0 0 {name=l50 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1100 370 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=M14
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
C {lab_pin.sym} 1320 430 0 1 {name=l53 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1280 400 0 0 {name=l54 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 1320 370 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 400 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 400 0 0 {name=M15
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
C {lab_pin.sym} 1540 370 0 1 {name=l57 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1500 400 0 0 {name=l58 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1540 430 0 1 {name=l59 sig_type=std_logic lab=n2_n0}
C {lab_pin.sym} 1540 400 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 400 0 0 {name=M16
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
C {lab_pin.sym} 1760 370 0 1 {name=l61 sig_type=std_logic lab=n2_n0}
C {lab_pin.sym} 1720 400 0 0 {name=l62 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 1760 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M17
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
C {lab_pin.sym} 220 630 0 1 {name=l65 sig_type=std_logic lab=e1}
C {lab_pin.sym} 180 600 0 0 {name=l66 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 570 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=M18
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
C {lab_pin.sym} 440 570 0 1 {name=l69 sig_type=std_logic lab=e1}
C {lab_pin.sym} 400 600 0 0 {name=l70 sig_type=std_logic lab=n1}
C {lab_pin.sym} 440 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 600 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 600 0 0 {name=M19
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
C {lab_pin.sym} 660 630 0 1 {name=l73 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 620 600 0 0 {name=l74 sig_type=std_logic lab=e1}
C {lab_pin.sym} 660 570 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {0.2 pF loads} 580 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 600 0 0 {name=M20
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
C {lab_pin.sym} 880 570 0 1 {name=l77 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 840 600 0 0 {name=l78 sig_type=std_logic lab=e1}
C {lab_pin.sym} 880 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 600 0 0 {name=M21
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
C {lab_pin.sym} 1100 630 0 1 {name=l81 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1060 600 0 0 {name=l82 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 1100 570 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 600 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M22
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
C {lab_pin.sym} 1320 570 0 1 {name=l85 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1280 600 0 0 {name=l86 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 1320 630 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M23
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
C {lab_pin.sym} 220 830 0 1 {name=l89 sig_type=std_logic lab=d1_0}
C {lab_pin.sym} 180 800 0 0 {name=l90 sig_type=std_logic lab=e1}
C {lab_pin.sym} 220 770 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 800 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {L=1.5 chain: the early copy opens a few ns ahead} 140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=M24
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
C {lab_pin.sym} 440 770 0 1 {name=l93 sig_type=std_logic lab=d1_0}
C {lab_pin.sym} 400 800 0 0 {name=l94 sig_type=std_logic lab=e1}
C {lab_pin.sym} 440 830 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 800 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 800 0 0 {name=M25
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
C {lab_pin.sym} 660 830 0 1 {name=l97 sig_type=std_logic lab=d1_1}
C {lab_pin.sym} 620 800 0 0 {name=l98 sig_type=std_logic lab=d1_0}
C {lab_pin.sym} 660 770 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 800 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 800 0 0 {name=M26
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
C {lab_pin.sym} 880 770 0 1 {name=l101 sig_type=std_logic lab=d1_1}
C {lab_pin.sym} 840 800 0 0 {name=l102 sig_type=std_logic lab=d1_0}
C {lab_pin.sym} 880 830 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 800 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 800 0 0 {name=M27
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
C {lab_pin.sym} 1100 830 0 1 {name=l105 sig_type=std_logic lab=n1_del}
C {lab_pin.sym} 1060 800 0 0 {name=l106 sig_type=std_logic lab=d1_1}
C {lab_pin.sym} 1100 770 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 800 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M28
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
C {lab_pin.sym} 1320 770 0 1 {name=l109 sig_type=std_logic lab=n1_del}
C {lab_pin.sym} 1280 800 0 0 {name=l110 sig_type=std_logic lab=d1_1}
C {lab_pin.sym} 1320 830 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M29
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
C {lab_pin.sym} 220 1030 0 1 {name=l113 sig_type=std_logic lab=q1}
C {lab_pin.sym} 180 1000 0 0 {name=l114 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 970 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1000 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1000 0 0 {name=M30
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
C {lab_pin.sym} 440 1030 0 1 {name=l117 sig_type=std_logic lab=q1}
C {lab_pin.sym} 400 1000 0 0 {name=l118 sig_type=std_logic lab=n1_del}
C {lab_pin.sym} 440 970 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1000 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 1000 0 0 {name=M31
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
C {lab_pin.sym} 660 970 0 1 {name=l121 sig_type=std_logic lab=q1}
C {lab_pin.sym} 620 1000 0 0 {name=l122 sig_type=std_logic lab=n1}
C {lab_pin.sym} 660 1030 0 1 {name=l123 sig_type=std_logic lab=q1_n0}
C {lab_pin.sym} 660 1000 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 1000 0 0 {name=M32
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
C {lab_pin.sym} 880 970 0 1 {name=l125 sig_type=std_logic lab=q1_n0}
C {lab_pin.sym} 840 1000 0 0 {name=l126 sig_type=std_logic lab=n1_del}
C {lab_pin.sym} 880 1030 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1000 0 0 {name=M33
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
C {lab_pin.sym} 1100 1030 0 1 {name=l129 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1060 1000 0 0 {name=l130 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1100 970 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1000 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=M34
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
C {lab_pin.sym} 1320 970 0 1 {name=l133 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1280 1000 0 0 {name=l134 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1320 1030 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1000 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1000 0 0 {name=M35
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
C {lab_pin.sym} 1540 1030 0 1 {name=l137 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1500 1000 0 0 {name=l138 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1540 970 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1000 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {drives the 0.4 pF switch load} 1460 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1000 0 0 {name=M36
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
C {lab_pin.sym} 1760 970 0 1 {name=l141 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1720 1000 0 0 {name=l142 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1760 1030 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 1000 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M37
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
C {lab_pin.sym} 220 1230 0 1 {name=l145 sig_type=std_logic lab=f1_0}
C {lab_pin.sym} 180 1200 0 0 {name=l146 sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 1170 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1200 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {feedback chain sets the non-overlap} 140 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=M38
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
C {lab_pin.sym} 440 1170 0 1 {name=l149 sig_type=std_logic lab=f1_0}
C {lab_pin.sym} 400 1200 0 0 {name=l150 sig_type=std_logic lab=p1}
C {lab_pin.sym} 440 1230 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1200 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 1200 0 0 {name=M39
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
C {lab_pin.sym} 660 1230 0 1 {name=l153 sig_type=std_logic lab=f1_1}
C {lab_pin.sym} 620 1200 0 0 {name=l154 sig_type=std_logic lab=f1_0}
C {lab_pin.sym} 660 1170 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1200 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 1200 0 0 {name=M40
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
C {lab_pin.sym} 880 1170 0 1 {name=l157 sig_type=std_logic lab=f1_1}
C {lab_pin.sym} 840 1200 0 0 {name=l158 sig_type=std_logic lab=f1_0}
C {lab_pin.sym} 880 1230 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1200 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1200 0 0 {name=M41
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
C {lab_pin.sym} 1100 1230 0 1 {name=l161 sig_type=std_logic lab=f1_2}
C {lab_pin.sym} 1060 1200 0 0 {name=l162 sig_type=std_logic lab=f1_1}
C {lab_pin.sym} 1100 1170 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1200 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=M42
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
C {lab_pin.sym} 1320 1170 0 1 {name=l165 sig_type=std_logic lab=f1_2}
C {lab_pin.sym} 1280 1200 0 0 {name=l166 sig_type=std_logic lab=f1_1}
C {lab_pin.sym} 1320 1230 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1200 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1200 0 0 {name=M43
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
C {lab_pin.sym} 1540 1230 0 1 {name=l169 sig_type=std_logic lab=f1_3}
C {lab_pin.sym} 1500 1200 0 0 {name=l170 sig_type=std_logic lab=f1_2}
C {lab_pin.sym} 1540 1170 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1200 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1200 0 0 {name=M44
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
C {lab_pin.sym} 1760 1170 0 1 {name=l173 sig_type=std_logic lab=f1_3}
C {lab_pin.sym} 1720 1200 0 0 {name=l174 sig_type=std_logic lab=f1_2}
C {lab_pin.sym} 1760 1230 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 1200 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=M45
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
C {lab_pin.sym} 220 1430 0 1 {name=l177 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 180 1400 0 0 {name=l178 sig_type=std_logic lab=f1_3}
C {lab_pin.sym} 220 1370 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1400 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1400 0 0 {name=M46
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
C {lab_pin.sym} 440 1370 0 1 {name=l181 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 400 1400 0 0 {name=l182 sig_type=std_logic lab=f1_3}
C {lab_pin.sym} 440 1430 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1400 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=M47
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
C {lab_pin.sym} 220 1630 0 1 {name=l185 sig_type=std_logic lab=e2}
C {lab_pin.sym} 180 1600 0 0 {name=l186 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 1570 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1600 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1600 0 0 {name=M48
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
C {lab_pin.sym} 440 1570 0 1 {name=l189 sig_type=std_logic lab=e2}
C {lab_pin.sym} 400 1600 0 0 {name=l190 sig_type=std_logic lab=n2}
C {lab_pin.sym} 440 1630 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1600 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 1600 0 0 {name=M49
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
C {lab_pin.sym} 660 1630 0 1 {name=l193 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 620 1600 0 0 {name=l194 sig_type=std_logic lab=e2}
C {lab_pin.sym} 660 1570 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1600 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {0.2 pF loads} 580 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1600 0 0 {name=M50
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
C {lab_pin.sym} 880 1570 0 1 {name=l197 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 840 1600 0 0 {name=l198 sig_type=std_logic lab=e2}
C {lab_pin.sym} 880 1630 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1600 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1600 0 0 {name=M51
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
C {lab_pin.sym} 1100 1630 0 1 {name=l201 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 1060 1600 0 0 {name=l202 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 1100 1570 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1600 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=M52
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
C {lab_pin.sym} 1320 1570 0 1 {name=l205 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 1280 1600 0 0 {name=l206 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 1320 1630 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1600 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=M53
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
C {lab_pin.sym} 220 1830 0 1 {name=l209 sig_type=std_logic lab=d2_0}
C {lab_pin.sym} 180 1800 0 0 {name=l210 sig_type=std_logic lab=e2}
C {lab_pin.sym} 220 1770 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1800 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {L=1.5 chain: the early copy opens a few ns ahead} 140 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1800 0 0 {name=M54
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
C {lab_pin.sym} 440 1770 0 1 {name=l213 sig_type=std_logic lab=d2_0}
C {lab_pin.sym} 400 1800 0 0 {name=l214 sig_type=std_logic lab=e2}
C {lab_pin.sym} 440 1830 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1800 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 1800 0 0 {name=M55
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
C {lab_pin.sym} 660 1830 0 1 {name=l217 sig_type=std_logic lab=d2_1}
C {lab_pin.sym} 620 1800 0 0 {name=l218 sig_type=std_logic lab=d2_0}
C {lab_pin.sym} 660 1770 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1800 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 1800 0 0 {name=M56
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
C {lab_pin.sym} 880 1770 0 1 {name=l221 sig_type=std_logic lab=d2_1}
C {lab_pin.sym} 840 1800 0 0 {name=l222 sig_type=std_logic lab=d2_0}
C {lab_pin.sym} 880 1830 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1800 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1800 0 0 {name=M57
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
C {lab_pin.sym} 1100 1830 0 1 {name=l225 sig_type=std_logic lab=n2_del}
C {lab_pin.sym} 1060 1800 0 0 {name=l226 sig_type=std_logic lab=d2_1}
C {lab_pin.sym} 1100 1770 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1800 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1800 0 0 {name=M58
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
C {lab_pin.sym} 1320 1770 0 1 {name=l229 sig_type=std_logic lab=n2_del}
C {lab_pin.sym} 1280 1800 0 0 {name=l230 sig_type=std_logic lab=d2_1}
C {lab_pin.sym} 1320 1830 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1800 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=M59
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
C {lab_pin.sym} 220 2030 0 1 {name=l233 sig_type=std_logic lab=q2}
C {lab_pin.sym} 180 2000 0 0 {name=l234 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 1970 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2000 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 2000 0 0 {name=M60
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
C {lab_pin.sym} 440 2030 0 1 {name=l237 sig_type=std_logic lab=q2}
C {lab_pin.sym} 400 2000 0 0 {name=l238 sig_type=std_logic lab=n2_del}
C {lab_pin.sym} 440 1970 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2000 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 2000 0 0 {name=M61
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
C {lab_pin.sym} 660 1970 0 1 {name=l241 sig_type=std_logic lab=q2}
C {lab_pin.sym} 620 2000 0 0 {name=l242 sig_type=std_logic lab=n2}
C {lab_pin.sym} 660 2030 0 1 {name=l243 sig_type=std_logic lab=q2_n0}
C {lab_pin.sym} 660 2000 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 2000 0 0 {name=M62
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
C {lab_pin.sym} 880 1970 0 1 {name=l245 sig_type=std_logic lab=q2_n0}
C {lab_pin.sym} 840 2000 0 0 {name=l246 sig_type=std_logic lab=n2_del}
C {lab_pin.sym} 880 2030 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2000 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2000 0 0 {name=M63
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
C {lab_pin.sym} 1100 2030 0 1 {name=l249 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1060 2000 0 0 {name=l250 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1100 1970 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 2000 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2000 0 0 {name=M64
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
C {lab_pin.sym} 1320 1970 0 1 {name=l253 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1280 2000 0 0 {name=l254 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1320 2030 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2000 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2000 0 0 {name=M65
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
C {lab_pin.sym} 1540 2030 0 1 {name=l257 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1500 2000 0 0 {name=l258 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1540 1970 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 2000 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {drives the 0.4 pF switch load} 1460 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 2000 0 0 {name=M66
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
C {lab_pin.sym} 1760 1970 0 1 {name=l261 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1720 2000 0 0 {name=l262 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1760 2030 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 2000 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2200 0 0 {name=M67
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
C {lab_pin.sym} 220 2230 0 1 {name=l265 sig_type=std_logic lab=f2_0}
C {lab_pin.sym} 180 2200 0 0 {name=l266 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 2170 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2200 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {feedback chain sets the non-overlap} 140 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2200 0 0 {name=M68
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
C {lab_pin.sym} 440 2170 0 1 {name=l269 sig_type=std_logic lab=f2_0}
C {lab_pin.sym} 400 2200 0 0 {name=l270 sig_type=std_logic lab=p2}
C {lab_pin.sym} 440 2230 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2200 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 2200 0 0 {name=M69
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
C {lab_pin.sym} 660 2230 0 1 {name=l273 sig_type=std_logic lab=f2_1}
C {lab_pin.sym} 620 2200 0 0 {name=l274 sig_type=std_logic lab=f2_0}
C {lab_pin.sym} 660 2170 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2200 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 2200 0 0 {name=M70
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
C {lab_pin.sym} 880 2170 0 1 {name=l277 sig_type=std_logic lab=f2_1}
C {lab_pin.sym} 840 2200 0 0 {name=l278 sig_type=std_logic lab=f2_0}
C {lab_pin.sym} 880 2230 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2200 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2200 0 0 {name=M71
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
C {lab_pin.sym} 1100 2230 0 1 {name=l281 sig_type=std_logic lab=f2_2}
C {lab_pin.sym} 1060 2200 0 0 {name=l282 sig_type=std_logic lab=f2_1}
C {lab_pin.sym} 1100 2170 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 2200 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2200 0 0 {name=M72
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
C {lab_pin.sym} 1320 2170 0 1 {name=l285 sig_type=std_logic lab=f2_2}
C {lab_pin.sym} 1280 2200 0 0 {name=l286 sig_type=std_logic lab=f2_1}
C {lab_pin.sym} 1320 2230 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2200 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2200 0 0 {name=M73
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
C {lab_pin.sym} 1540 2230 0 1 {name=l289 sig_type=std_logic lab=f2_3}
C {lab_pin.sym} 1500 2200 0 0 {name=l290 sig_type=std_logic lab=f2_2}
C {lab_pin.sym} 1540 2170 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 2200 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 2200 0 0 {name=M74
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
C {lab_pin.sym} 1760 2170 0 1 {name=l293 sig_type=std_logic lab=f2_3}
C {lab_pin.sym} 1720 2200 0 0 {name=l294 sig_type=std_logic lab=f2_2}
C {lab_pin.sym} 1760 2230 0 1 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 2200 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=M75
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
C {lab_pin.sym} 220 2430 0 1 {name=l297 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 180 2400 0 0 {name=l298 sig_type=std_logic lab=f2_3}
C {lab_pin.sym} 220 2370 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2400 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 2400 0 0 {name=M76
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
C {lab_pin.sym} 440 2370 0 1 {name=l301 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 400 2400 0 0 {name=l302 sig_type=std_logic lab=f2_3}
C {lab_pin.sym} 440 2430 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2400 0 1 {name=l304 sig_type=std_logic lab=vss}
