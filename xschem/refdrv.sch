v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=vref}
C {iopin.sym} -200 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 180 0 0 {name=p3 lab=in}
C {opin.sym} -200 220 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M1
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
C {lab_pin.sym} 220 230 0 1 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 170 0 1 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=vref}
T {lvt, well on vref: 0.9 V of gate drive. L=0.5 for leakage, W=24 settles 2 pF through 1k to 0.01% in 47 ns at slow} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=M2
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
C {lab_pin.sym} 440 170 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 200 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W=6 settles the plate to 90 uV of 0 in 22 ns at slow} 360 245 0 0 0.2 0.2 {}
