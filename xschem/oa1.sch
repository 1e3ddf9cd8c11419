v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1200 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -1160 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -600 -1120 0 0 {name=p_en lab=en}
C {devices/ipin.sym} -600 -1080 0 0 {name=p_ib lab=ib}
C {devices/ipin.sym} -600 -1040 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -600 -1000 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} -600 -960 0 0 {name=p_outp lab=outp}
C {devices/opin.sym} -600 -920 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -600 -880 0 0 {name=p_cmfb lab=cmfb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=Menable_p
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
C {devices/lab_pin.sym} 20 -830 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -770 2 0 {name=l3 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 -800 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=Menable_n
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
C {devices/lab_pin.sym} 20 -730 2 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -670 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -700 2 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum inverter makes enb} 60 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -550 0 0 {name=Moff_ib
L=0.5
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
C {devices/lab_pin.sym} 20 -580 2 0 {name=l9 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 -520 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -550 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=Moff_cmfb
L=0.5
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
C {devices/lab_pin.sym} 20 -480 2 0 {name=l13 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l14 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 -420 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -450 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=Moff_pbias
L=0.5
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
C {devices/lab_pin.sym} 20 -380 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -320 2 0 {name=l19 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -350 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=Moff_firsta
L=0.5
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
C {devices/lab_pin.sym} 20 -280 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -220 2 0 {name=l23 sig_type=std_logic lab=firsta}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=Moff_firstb
L=0.5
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
C {devices/lab_pin.sym} 20 -180 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l26 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -120 2 0 {name=l27 sig_type=std_logic lab=firstb}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=Moff_ncas
L=0.5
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
C {devices/lab_pin.sym} 20 -80 2 0 {name=l29 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l30 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 -20 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -50 2 0 {name=l32 sig_type=std_logic lab=vss}
T {small switches, en low leaves no current path} -40 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -200 0 0 {name=Mib
L=6
W=6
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
C {devices/lab_pin.sym} 270 -230 2 0 {name=l33 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l34 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 270 -170 2 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -200 2 0 {name=l36 sig_type=std_logic lab=vss}
T {L=6 mirror unit of W=3 per 2.5 uA, matched to the sinks} 310 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -400 0 0 {name=Mref_p
L=6
W=6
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
C {devices/lab_pin.sym} 270 -430 2 0 {name=l37 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 230 -400 0 0 {name=l38 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 270 -370 2 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -400 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -600 0 0 {name=Mdiode_p
L=2
W=16
nf=2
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
C {devices/lab_pin.sym} 270 -630 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -600 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 270 -570 2 0 {name=l43 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 270 -600 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {lvt at W/L=4 per 2.5 uA for tail headroom at slow} 310 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -600 0 0 {name=Mref_ncas
L=2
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
C {devices/lab_pin.sym} 520 -630 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -570 2 0 {name=l47 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 520 -600 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=Mdiode_ncas
L=3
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
C {devices/lab_pin.sym} 520 -430 2 0 {name=l49 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l50 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 520 -370 2 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -400 2 0 {name=l52 sig_type=std_logic lab=vss}
T {weak diode holds the folding nodes near 0.2 V} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -400 0 0 {name=Mref_pcas
L=6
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
C {devices/lab_pin.sym} 770 -430 2 0 {name=l53 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 730 -400 0 0 {name=l54 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 770 -370 2 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 -400 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -600 0 0 {name=Mdiode_pcas
L=2
W=0.6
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
C {devices/lab_pin.sym} 770 -630 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -600 0 0 {name=l58 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 770 -570 2 0 {name=l59 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 770 -600 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {L=2 diode leaves about 0.3 V across the L=4 loads} 810 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -800 0 0 {name=Mtail
L=2
W=64
nf=8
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
C {devices/lab_pin.sym} 1270 -830 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 -800 0 0 {name=l62 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1270 -770 2 0 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1270 -800 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {20 uA, lvt mirror keeps the tail saturated at slow} 1310 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -650 0 0 {name=Mpair_a
L=2
W=250
nf=10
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
C {devices/lab_pin.sym} 1020 -680 2 0 {name=l65 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l66 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1020 -620 2 0 {name=l67 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 1020 -650 2 0 {name=l68 sig_type=std_logic lab=tail}
T {500 um2 each for 0.35 mV offset sigma} 1060 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -650 0 0 {name=Mpair_b
L=2
W=250
nf=10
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
C {devices/lab_pin.sym} 1520 -680 2 0 {name=l69 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 -650 0 0 {name=l70 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1520 -620 2 0 {name=l71 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 1520 -650 2 0 {name=l72 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1100 0 0 {name=Mload1_a
L=4
W=10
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
C {devices/lab_pin.sym} 1020 -1130 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -1100 0 0 {name=l74 sig_type=std_logic lab=firsta}
C {devices/lab_pin.sym} 1020 -1070 2 0 {name=l75 sig_type=std_logic lab=topa}
C {devices/lab_pin.sym} 1020 -1100 2 0 {name=l76 sig_type=std_logic lab=vdd}
T {lvt loads keep the first stage output above the cascodes, L=4 for 0.36 mV of offset each} 1060 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -1100 0 0 {name=Mload2_a
L=4
W=10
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
C {devices/lab_pin.sym} 1140 -1130 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -1100 0 0 {name=l78 sig_type=std_logic lab=firstb}
C {devices/lab_pin.sym} 1140 -1070 2 0 {name=l79 sig_type=std_logic lab=topa}
C {devices/lab_pin.sym} 1140 -1100 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -950 0 0 {name=Mpcas_a
L=1
W=20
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
C {devices/lab_pin.sym} 1020 -980 2 0 {name=l81 sig_type=std_logic lab=topa}
C {devices/lab_pin.sym} 980 -950 0 0 {name=l82 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1020 -920 2 0 {name=l83 sig_type=std_logic lab=firsta}
C {devices/lab_pin.sym} 1020 -950 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {L=1 for gain at fast} 1060 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=Mncas_a
L=0.5
W=5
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
C {devices/lab_pin.sym} 1020 -430 2 0 {name=l85 sig_type=std_logic lab=firsta}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l86 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1020 -370 2 0 {name=l87 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 1020 -400 2 0 {name=l88 sig_type=std_logic lab=vss}
T {W/L=10 for a small vgs} 1060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=Msink_a
L=6
W=27
nf=6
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
C {devices/lab_pin.sym} 1020 -280 2 0 {name=l89 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l90 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1020 -220 2 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -250 2 0 {name=l92 sig_type=std_logic lab=vss}
T {22.5 uA exceeds the tail for clean slewing, L=6 for 0.3 mV of offset} 1060 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -1100 0 0 {name=Mload1_b
L=4
W=10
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
C {devices/lab_pin.sym} 1520 -1130 2 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -1100 0 0 {name=l94 sig_type=std_logic lab=firstb}
C {devices/lab_pin.sym} 1520 -1070 2 0 {name=l95 sig_type=std_logic lab=topb}
C {devices/lab_pin.sym} 1520 -1100 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -1100 0 0 {name=Mload2_b
L=4
W=10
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
C {devices/lab_pin.sym} 1640 -1130 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 -1100 0 0 {name=l98 sig_type=std_logic lab=firsta}
C {devices/lab_pin.sym} 1640 -1070 2 0 {name=l99 sig_type=std_logic lab=topb}
C {devices/lab_pin.sym} 1640 -1100 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -950 0 0 {name=Mpcas_b
L=1
W=20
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
C {devices/lab_pin.sym} 1520 -980 2 0 {name=l101 sig_type=std_logic lab=topb}
C {devices/lab_pin.sym} 1480 -950 0 0 {name=l102 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1520 -920 2 0 {name=l103 sig_type=std_logic lab=firstb}
C {devices/lab_pin.sym} 1520 -950 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=Mncas_b
L=0.5
W=5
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
C {devices/lab_pin.sym} 1520 -430 2 0 {name=l105 sig_type=std_logic lab=firstb}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l106 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1520 -370 2 0 {name=l107 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 1520 -400 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=Msink_b
L=6
W=27
nf=6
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
C {devices/lab_pin.sym} 1520 -280 2 0 {name=l109 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l110 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1520 -220 2 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -250 2 0 {name=l112 sig_type=std_logic lab=vss}
T {loads gated by both first-stage outputs cancel in differential mode and set the first-stage common mode} 1000 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -900 0 0 {name=Mout_a
L=1
W=7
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
C {devices/lab_pin.sym} 2020 -930 2 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=l114 sig_type=std_logic lab=firsta}
C {devices/lab_pin.sym} 2020 -870 2 0 {name=l115 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 -900 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {L=1 keeps the gate small, about 21 uA beside the L=4 loads} 2060 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=Msinkout_a
L=2
W=8.4
nf=7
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
C {devices/lab_pin.sym} 2020 -330 2 0 {name=l117 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l118 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2020 -270 2 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -300 2 0 {name=l120 sig_type=std_logic lab=vss}
T {at cmfb = v(ib) sinks the 21 uA of the pmos} 2060 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -600 0 0 {name=Rzero_a
W=0.35
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -630 2 0 {name=l121 sig_type=std_logic lab=firsta}
C {devices/lab_pin.sym} 1900 -570 2 0 {name=l122 sig_type=std_logic lab=zeroa}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l123 sig_type=std_logic lab=vss}
T {L=15 puts the zero near the output pole in p1} 1940 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -600 0 0 {name=Cmiller_a model=cap_mim_m3_1 W=27.6 L=27.6 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -630 2 0 {name=l124 sig_type=std_logic lab=zeroa}
C {devices/lab_pin.sym} 2100 -570 2 0 {name=l125 sig_type=std_logic lab=outp}
T {3.1 pF for the L=4 loads' gate capacitance, two units within the 30 um generator limit} 2140 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -900 0 0 {name=Mout_b
L=1
W=7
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
C {devices/lab_pin.sym} 2520 -930 2 0 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -900 0 0 {name=l127 sig_type=std_logic lab=firstb}
C {devices/lab_pin.sym} 2520 -870 2 0 {name=l128 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2520 -900 2 0 {name=l129 sig_type=std_logic lab=vdd}
T {L=1 keeps the gate small, about 21 uA beside the L=4 loads} 2560 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -300 0 0 {name=Msinkout_b
L=2
W=8.4
nf=7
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
C {devices/lab_pin.sym} 2520 -330 2 0 {name=l130 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l131 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2520 -270 2 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -300 2 0 {name=l133 sig_type=std_logic lab=vss}
T {at cmfb = v(ib) sinks the 21 uA of the pmos} 2560 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -600 0 0 {name=Rzero_b
W=0.35
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -630 2 0 {name=l134 sig_type=std_logic lab=firstb}
C {devices/lab_pin.sym} 2400 -570 2 0 {name=l135 sig_type=std_logic lab=zerob}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l136 sig_type=std_logic lab=vss}
T {L=15 puts the zero near the output pole in p1} 2440 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -600 0 0 {name=Cmiller_b model=cap_mim_m3_1 W=27.6 L=27.6 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -630 2 0 {name=l137 sig_type=std_logic lab=zerob}
C {devices/lab_pin.sym} 2600 -570 2 0 {name=l138 sig_type=std_logic lab=outn}
T {3.1 pF for the L=4 loads' gate capacitance, two units within the 30 um generator limit} 2640 -610 0 0 0.2 0.2 {}
