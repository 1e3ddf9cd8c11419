v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt, well on vref: 0.9 V of gate drive.
L=0.5 for leakage, W=24 settles 2 pF through 1k to 0.01% in 47 ns at slow} 350 -45 0 0 0.2 0.2 {}
T {W=6 settles the plate to 90 uV of 0 in 22 ns at slow} 350 155 0 0 0.2 0.2 {}
N 0 -100 820 -100 {lab=vref}
N 0 200 820 200 {lab=vss}
N 220 -30 220 -100 {lab=vref}
N 220 150 220 200 {lab=vss}
N 220 0 320 0 {lab=vref}
N 220 120 320 120 {lab=vss}
N 180 0 140 0 {lab=in}
N 140 0 140 120 {lab=in}
N 140 120 180 120 {lab=in}
N 0 60 140 60 {lab=in}
N 220 30 220 90 {lab=out}
N 220 60 820 60 {lab=out}
C {iopin.sym} 0 -100 0 1 {name=p1 lab=vref}
C {iopin.sym} 0 200 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 60 0 0 {name=p3 lab=in}
C {opin.sym} 820 60 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M1
L=0.5
W=24
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M2
L=0.15
W=6
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 0 2 0 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 120 2 0 {name=l2 sig_type=std_logic lab=vss}
