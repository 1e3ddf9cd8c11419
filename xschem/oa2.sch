v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3.75 uA per side} 675 -1025 0 0 0.2 0.2 {}
T {density of the p diode} 675 -865 0 0 0.2 0.2 {}
T {short L for the folding pole} 675 -685 0 0 0.2 0.2 {}
T {fixed part of the sink} 675 -525 0 0 0.2 0.2 {}
T {cmfb part of the sink} 220 -475 0 0 0.2 0.2 {}
T {wide and short for headroom at vcmi,
bulk on tail} 1040 -815 0 0 0.2 0.2 {}
T {tail 10 uA} 1320 -1095 0 0 0.2 0.2 {}
T {ib diode, 1.25 uA per unit} -60 135 0 0 0.2 0.2 {}
T {2.5 uA into the p diode} 620 140 0 0 0.2 0.2 {}
T {I R sets the source Vsd
under the p cascode} 710 -50 0 0 0.2 0.2 {}
T {pmos mirror diode} 350 -280 0 0 0.2 0.2 {}
T {1.25 uA for the n cascode bias} 1000 -290 0 0 0.2 0.2 {}
T {I R sets the sink Vds
under the n cascode} 1090 -50 0 0 0.2 0.2 {}
T {cascode current density} 1060 140 0 0 0.2 0.2 {}
T {enable inverter} 1700 -290 0 0 0.2 0.2 {}
T {off state pulls every bias to its rail} 1980 145 0 0 0.2 0.2 {}
N 0 -1120 2600 -1120 {lab=vdd}
N 0 -420 2600 -420 {lab=vss}
N 520 -1050 520 -1120 {lab=vdd}
N 520 -1020 620 -1020 {lab=vdd}
N 2080 -1050 2080 -1120 {lab=vdd}
N 2080 -1020 1980 -1020 {lab=vdd}
N 1300 -1050 1300 -1120 {lab=vdd}
N 1300 -1020 1400 -1020 {lab=vdd}
N 520 -860 620 -860 {lab=vdd}
N 2080 -860 1980 -860 {lab=vdd}
N 520 -490 520 -420 {lab=vss}
N 520 -520 620 -520 {lab=vss}
N 2080 -490 2080 -420 {lab=vss}
N 2080 -520 1980 -520 {lab=vss}
N 200 -490 200 -420 {lab=vss}
N 200 -520 300 -520 {lab=vss}
N 2400 -490 2400 -420 {lab=vss}
N 2400 -520 2300 -520 {lab=vss}
N 520 -680 620 -680 {lab=vss}
N 2080 -680 1980 -680 {lab=vss}
N 1020 -860 1120 -860 {lab=tail}
N 1580 -860 1480 -860 {lab=tail}
N 520 -990 520 -890 {lab=sn}
N 520 -830 520 -710 {lab=outn}
N 520 -650 520 -550 {lab=fn}
N 200 -550 200 -600 {lab=fn}
N 200 -600 520 -600 {lab=fn}
N 520 -600 1020 -600 {lab=fn}
N 1020 -600 1020 -830 {lab=fn}
N 480 -1020 460 -1020 {lab=pb}
N 480 -860 460 -860 {lab=vbpc}
N 480 -680 460 -680 {lab=vbnc}
N 480 -520 460 -520 {lab=ib}
N 160 -520 140 -520 {lab=cmfb}
N 520 -770 0 -770 {lab=outn}
N 2080 -990 2080 -890 {lab=sp}
N 2080 -830 2080 -710 {lab=outp}
N 2080 -650 2080 -550 {lab=fp}
N 2400 -550 2400 -600 {lab=fp}
N 2400 -600 2080 -600 {lab=fp}
N 2080 -600 1580 -600 {lab=fp}
N 1580 -600 1580 -830 {lab=fp}
N 2120 -1020 2140 -1020 {lab=pb}
N 2120 -860 2140 -860 {lab=vbpc}
N 2120 -680 2140 -680 {lab=vbnc}
N 2120 -520 2140 -520 {lab=ib}
N 2440 -520 2460 -520 {lab=cmfb}
N 2080 -770 2600 -770 {lab=outp}
N 1020 -890 1020 -935 {lab=tail}
N 1020 -935 1580 -935 {lab=tail}
N 1580 -935 1580 -890 {lab=tail}
N 1300 -990 1300 -935 {lab=tail}
N 1260 -1020 1240 -1020 {lab=pb}
N 980 -860 960 -860 {lab=inp}
N 1620 -860 1640 -860 {lab=inn}
N 0 -320 2600 -320 {lab=vdd}
N 0 200 2600 200 {lab=vss}
N 600 -250 600 -320 {lab=vdd}
N 600 -220 500 -220 {lab=vdd}
N 980 -250 980 -320 {lab=vdd}
N 980 -220 1080 -220 {lab=vdd}
N 220 130 220 200 {lab=vss}
N 220 100 120 100 {lab=vss}
N 600 130 600 200 {lab=vss}
N 600 100 700 100 {lab=vss}
N 980 130 980 200 {lab=vss}
N 980 100 880 100 {lab=vss}
N 580 -40 540 -40 {lab=vss}
N 960 -40 920 -40 {lab=vss}
N 260 100 560 100 {lab=ib}
N 220 70 220 40 {lab=ib}
N 220 40 320 40 {lab=ib}
N 320 40 320 100 {lab=ib}
N 220 40 220 -100 {lab=ib}
N 120 -100 220 -100 {lab=ib}
N 640 -220 940 -220 {lab=pb}
N 600 -190 600 -70 {lab=pb}
N 600 -160 700 -160 {lab=pb}
N 700 -160 700 -220 {lab=pb}
N 600 -10 600 70 {lab=vbpc}
N 980 -190 980 -70 {lab=vbnc}
N 980 -10 980 70 {lab=nd}
N 980 60 1060 60 {lab=nd}
N 1060 60 1060 100 {lab=nd}
N 1060 100 1020 100 {lab=nd}
N 1420 -250 1420 -320 {lab=vdd}
N 1420 -220 1520 -220 {lab=vdd}
N 1680 -250 1680 -320 {lab=vdd}
N 1680 -220 1780 -220 {lab=vdd}
N 1680 130 1680 200 {lab=vss}
N 1680 100 1780 100 {lab=vss}
N 1960 130 1960 200 {lab=vss}
N 1960 100 2060 100 {lab=vss}
N 2180 130 2180 200 {lab=vss}
N 2180 100 2280 100 {lab=vss}
N 1420 -190 1420 -170 {lab=pb}
N 1960 70 1960 50 {lab=ib}
N 2180 70 2180 50 {lab=cmfb}
N 1640 -220 1640 100 {lab=en}
N 1280 -140 1640 -140 {lab=en}
N 1380 -220 1380 -140 {lab=en}
N 1680 -190 1680 70 {lab=enb}
N 1680 30 2140 30 {lab=enb}
N 1920 100 1920 30 {lab=enb}
N 2140 100 2140 30 {lab=enb}
C {devices/iopin.sym} 0 -1120 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -420 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 1280 -140 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 120 -100 0 0 {name=p4 lab=ib}
C {devices/ipin.sym} 0 -1230 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} 0 -1190 0 0 {name=p6 lab=inn}
C {devices/opin.sym} 2600 -770 0 0 {name=p7 lab=outp}
C {devices/opin.sym} 0 -770 0 1 {name=p8 lab=outn}
C {devices/ipin.sym} 0 -460 0 0 {name=p9 lab=cmfb}
C {sky130_fd_pr/nfet_01v8.sym} 240 100 0 1 {name=M1
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 580 100 0 0 {name=M2
L=1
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
C {sky130_fd_pr/res_high_po.sym} 600 -40 0 0 {name=R1
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 620 -220 0 1 {name=M3
L=1
W=8
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 960 -220 0 0 {name=M4
L=1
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
C {sky130_fd_pr/res_high_po.sym} 980 -40 0 0 {name=R2
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 1 {name=M5
L=0.5
W=1.0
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
C {sky130_fd_pr/pfet_01v8.sym} 1280 -1020 0 0 {name=M6
L=1
W=32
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -860 0 0 {name=M7
L=0.35
W=24
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -860 0 1 {name=M8
L=0.35
W=24
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -520 0 0 {name=M9
L=1
W=4
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 -520 0 1 {name=M10
L=1
W=4
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 180 -520 0 0 {name=M11
L=1
W=3
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 2420 -520 0 1 {name=M12
L=1
W=3
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -680 0 0 {name=M13
L=0.5
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 -680 0 1 {name=M14
L=0.5
W=3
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -1020 0 0 {name=M15
L=1
W=12
nf=3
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
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1020 0 1 {name=M16
L=1
W=12
nf=3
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -860 0 0 {name=M17
L=1
W=12
nf=3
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
C {sky130_fd_pr/pfet_01v8.sym} 2100 -860 0 1 {name=M18
L=1
W=12
nf=3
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
C {sky130_fd_pr/pfet_01v8.sym} 1660 -220 0 0 {name=M19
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1660 100 0 0 {name=M20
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
C {sky130_fd_pr/nfet_01v8.sym} 1940 100 0 0 {name=M21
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
C {sky130_fd_pr/nfet_01v8.sym} 2160 100 0 0 {name=M22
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
C {sky130_fd_pr/pfet_01v8.sym} 1400 -220 0 0 {name=M23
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1020 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -1020 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -1020 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -860 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -860 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -520 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -520 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -520 2 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -520 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -680 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -680 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -860 2 0 {name=l12 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 -860 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 520 -935 0 1 {name=l14 sig_type=std_logic lab=sn}
C {devices/lab_wire.sym} 770 -600 0 1 {name=l15 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 460 -1020 0 0 {name=l16 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 460 -860 0 0 {name=l17 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 460 -680 0 0 {name=l18 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 460 -520 0 0 {name=l19 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 140 -520 0 0 {name=l20 sig_type=std_logic lab=cmfb}
C {devices/lab_wire.sym} 2080 -935 0 0 {name=l21 sig_type=std_logic lab=sp}
C {devices/lab_wire.sym} 1830 -600 0 0 {name=l22 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 2140 -1020 2 0 {name=l23 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2140 -860 2 0 {name=l24 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2140 -680 2 0 {name=l25 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2140 -520 2 0 {name=l26 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2460 -520 2 0 {name=l27 sig_type=std_logic lab=cmfb}
C {devices/lab_wire.sym} 1180 -935 0 1 {name=l28 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1240 -1020 0 0 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 960 -860 0 0 {name=l30 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1640 -860 2 0 {name=l31 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 200 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -220 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 100 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 100 2 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 100 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 600 -130 0 0 {name=l41 sig_type=std_logic lab=pb}
C {devices/lab_wire.sym} 600 55 0 0 {name=l42 sig_type=std_logic lab=vbpc}
C {devices/lab_wire.sym} 980 -165 0 0 {name=l43 sig_type=std_logic lab=vbnc}
C {devices/lab_wire.sym} 980 55 0 0 {name=l44 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1520 -220 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -220 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 100 2 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 100 2 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 100 2 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -170 2 0 {name=l50 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1960 50 2 0 {name=l51 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2180 50 2 0 {name=l52 sig_type=std_logic lab=cmfb}
C {devices/lab_wire.sym} 1800 30 0 0 {name=l53 sig_type=std_logic lab=enb}
