v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -900 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -500 -860 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -500 -820 0 0 {name=p_p1 lab=p1}
C {devices/ipin.sym} -500 -780 0 0 {name=p_p2 lab=p2}
C {devices/ipin.sym} -500 -740 0 0 {name=p_outp lab=outp}
C {devices/ipin.sym} -500 -700 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -500 -660 0 0 {name=p_vocm lab=vocm}
C {devices/ipin.sym} -500 -620 0 0 {name=p_vbref lab=vbref}
C {devices/opin.sym} -500 -580 0 0 {name=p_cmfb lab=cmfb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=Minvert_p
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
C {devices/lab_pin.sym} 20 -730 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 -670 2 0 {name=l3 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 20 -700 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=Minvert_n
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
C {devices/lab_pin.sym} 20 -630 2 0 {name=l5 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l6 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l8 sig_type=std_logic lab=vss}
T {own p1 complement for the output gates} -40 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -700 0 0 {name=Csense_p model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -730 2 0 {name=l9 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 300 -670 2 0 {name=l10 sig_type=std_logic lab=outp}
T {sense, large against the sink gates on cmfb} 340 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=Crefresh_p model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 2 0 {name=l11 sig_type=std_logic lab=rcp}
C {devices/lab_pin.sym} 300 -370 2 0 {name=l12 sig_type=std_logic lab=rop}
T {refresh, equal to sense for fast convergence} 340 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -250 0 0 {name=Mout_np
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
C {devices/lab_pin.sym} 520 -280 2 0 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l14 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 520 -220 2 0 {name=l15 sig_type=std_logic lab=rop}
C {devices/lab_pin.sym} 520 -250 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -250 0 0 {name=Mout_pp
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
C {devices/lab_pin.sym} 670 -280 2 0 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 630 -250 0 0 {name=l18 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 670 -220 2 0 {name=l19 sig_type=std_logic lab=rop}
C {devices/lab_pin.sym} 670 -250 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {pmos passes the upper swing} 710 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -550 0 0 {name=Mcmfb_p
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
C {devices/lab_pin.sym} 520 -580 2 0 {name=l21 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 480 -550 0 0 {name=l22 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 520 -520 2 0 {name=l23 sig_type=std_logic lab=rcp}
C {devices/lab_pin.sym} 520 -550 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 0 {name=Mvocm_p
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
C {devices/lab_pin.sym} 520 -130 2 0 {name=l25 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l26 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 520 -70 2 0 {name=l27 sig_type=std_logic lab=rop}
C {devices/lab_pin.sym} 520 -100 2 0 {name=l28 sig_type=std_logic lab=vss}
T {lvt passes vocm at slow} 560 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -550 0 0 {name=Mvbref_p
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
C {devices/lab_pin.sym} 670 -580 2 0 {name=l29 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 630 -550 0 0 {name=l30 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 670 -520 2 0 {name=l31 sig_type=std_logic lab=rcp}
C {devices/lab_pin.sym} 670 -550 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -700 0 0 {name=Csense_n model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -730 2 0 {name=l33 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1000 -670 2 0 {name=l34 sig_type=std_logic lab=outn}
T {sense, large against the sink gates on cmfb} 1040 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=Crefresh_n model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 2 0 {name=l35 sig_type=std_logic lab=rcn}
C {devices/lab_pin.sym} 1000 -370 2 0 {name=l36 sig_type=std_logic lab=ron}
T {refresh, equal to sense for fast convergence} 1040 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -250 0 0 {name=Mout_nn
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
C {devices/lab_pin.sym} 1220 -280 2 0 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l38 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1220 -220 2 0 {name=l39 sig_type=std_logic lab=ron}
C {devices/lab_pin.sym} 1220 -250 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 -250 0 0 {name=Mout_pn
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
C {devices/lab_pin.sym} 1370 -280 2 0 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1330 -250 0 0 {name=l42 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1370 -220 2 0 {name=l43 sig_type=std_logic lab=ron}
C {devices/lab_pin.sym} 1370 -250 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {pmos passes the upper swing} 1410 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -550 0 0 {name=Mcmfb_n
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
C {devices/lab_pin.sym} 1220 -580 2 0 {name=l45 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1180 -550 0 0 {name=l46 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1220 -520 2 0 {name=l47 sig_type=std_logic lab=rcn}
C {devices/lab_pin.sym} 1220 -550 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=Mvocm_n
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
C {devices/lab_pin.sym} 1220 -130 2 0 {name=l49 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l50 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1220 -70 2 0 {name=l51 sig_type=std_logic lab=ron}
C {devices/lab_pin.sym} 1220 -100 2 0 {name=l52 sig_type=std_logic lab=vss}
T {lvt passes vocm at slow} 1260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 -550 0 0 {name=Mvbref_n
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
C {devices/lab_pin.sym} 1370 -580 2 0 {name=l53 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 1330 -550 0 0 {name=l54 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1370 -520 2 0 {name=l55 sig_type=std_logic lab=rcn}
C {devices/lab_pin.sym} 1370 -550 2 0 {name=l56 sig_type=std_logic lab=vss}
