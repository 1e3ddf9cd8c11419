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
C {devices/ipin.sym} -650 -780 0 0 {name=p_rst lab=rst}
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
T {reset preset: p1 and rst join the preset caps to the sense caps} 2160 -980 0 0 0.3 0.3 {}
T {preset switches at four times the refresh ones, as their caps are, so that preset and refresh settle to one level} 2160 -940 0 0 0.2 0.2 {}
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
W=4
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
C {devices/lab_pin.sym} 2570 -280 2 0 {name=l87 sig_type=std_logic lab=pop}
C {devices/lab_pin.sym} 2530 -250 0 0 {name=l88 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 2570 -220 2 0 {name=l89 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2570 -250 2 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -550 0 0 {name=Mpreset_cmfb_p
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -580 2 0 {name=l91 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2380 -550 0 0 {name=l92 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 2420 -520 2 0 {name=l93 sig_type=std_logic lab=pcp}
C {devices/lab_pin.sym} 2420 -550 2 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -100 0 0 {name=Mpreset_vocm_p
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
W=4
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
W=4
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
C {devices/lab_pin.sym} 3470 -280 2 0 {name=l109 sig_type=std_logic lab=pon}
C {devices/lab_pin.sym} 3430 -250 0 0 {name=l110 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 3470 -220 2 0 {name=l111 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3470 -250 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -550 0 0 {name=Mpreset_cmfb_n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -580 2 0 {name=l113 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 3280 -550 0 0 {name=l114 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 3320 -520 2 0 {name=l115 sig_type=std_logic lab=pcn}
C {devices/lab_pin.sym} 3320 -550 2 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -100 0 0 {name=Mpreset_vocm_n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -130 2 0 {name=l117 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 3280 -100 0 0 {name=l118 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3320 -70 2 0 {name=l119 sig_type=std_logic lab=pon}
C {devices/lab_pin.sym} 3320 -100 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -550 0 0 {name=Mpreset_vbref_n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -580 2 0 {name=l121 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 3580 -550 0 0 {name=l122 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3620 -520 2 0 {name=l123 sig_type=std_logic lab=pcn}
C {devices/lab_pin.sym} 3620 -550 2 0 {name=l124 sig_type=std_logic lab=vss}
