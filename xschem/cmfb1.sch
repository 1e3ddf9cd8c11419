v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {own p1 complement for the output gates} 420 -1200 0 0 0.2 0.2 {}
T {sense, large
against the sink gates on cmfb} 460 -745 0 0 0.2 0.2 {}
T {sense, large
against the sink gates on cmfb} 1320 -745 0 0 0.2 0.2 {}
T {refresh,
equal to sense for fast convergence} 620 -420 0 0 0.2 0.2 {}
T {refresh,
equal to sense for fast convergence} 1190 -420 0 0 0.2 0.2 {}
T {pmos passes the upper swing} 360 -495 0 0 0.2 0.2 {}
T {pmos passes the upper swing} 1450 -495 0 0 0.2 0.2 {}
T {lvt passes vocm at slow} 280 -295 0 0 0.2 0.2 {}
T {lvt passes vocm at slow} 1560 -295 0 0 0.2 0.2 {}
T {reset preset: p1 and rst join the preset caps to the sense caps} 2300 -1310 0 0 0.3 0.3 {}
T {preset switches at four times the refresh ones, as their caps are,
so that preset and refresh settle to one level} 2400 -715 0 0 0.2 0.2 {}
T {standard pfet: it is off while asleep,
where an lvt one leaks 0.4 uA at fast} 3320 -1150 0 0 0.2 0.2 {}
T {four times sense,
so a reset refresh leaves a sixth of the error} 2820 -420 0 0 0.2 0.2 {}
T {held at vocm - vbref every p2} 3110 -140 0 0 0.2 0.2 {}
N 0 -1240 3900 -1240 {lab=vdd}
N 0 -780 3900 -780 {lab=vss}
N 300 -1170 300 -1240 {lab=vdd}
N 300 -840 300 -780 {lab=vss}
N 300 -1140 400 -1140 {lab=vdd}
N 300 -870 400 -870 {lab=vss}
N 260 -1140 260 -870 {lab=p1}
N 120 -1005 260 -1005 {lab=p1}
N 300 -1110 300 -900 {lab=p1b}
N 300 -1005 380 -1005 {lab=p1b}
N 2500 -1170 2500 -1240 {lab=vdd}
N 2500 -1140 2600 -1140 {lab=vdd}
N 2800 -1170 2800 -1240 {lab=vdd}
N 2800 -1140 2900 -1140 {lab=vdd}
N 3140 -1170 3140 -1240 {lab=vdd}
N 3140 -1140 3240 -1140 {lab=vdd}
N 2500 -840 2500 -780 {lab=vss}
N 2500 -870 2600 -870 {lab=vss}
N 3140 -840 3140 -780 {lab=vss}
N 3140 -870 3240 -870 {lab=vss}
N 2500 -990 2600 -990 {lab=vss}
N 2500 -1110 2500 -1080 {lab=presetb}
N 2800 -1110 2800 -1080 {lab=presetb}
N 2800 -1080 2500 -1080 {lab=presetb}
N 2500 -1080 2500 -1020 {lab=presetb}
N 2500 -960 2500 -900 {lab=gatemid}
N 2460 -1140 2440 -1140 {lab=p1}
N 2760 -1140 2740 -1140 {lab=rst}
N 2460 -990 2440 -990 {lab=p1}
N 2460 -870 2440 -870 {lab=rst}
N 3100 -1140 3100 -870 {lab=presetb}
N 2800 -1080 3100 -1080 {lab=presetb}
N 3140 -1110 3140 -900 {lab=preset}
N 3140 -1080 3200 -1080 {lab=preset}
N 240 -510 240 -440 {lab=rop}
N 560 -510 560 -440 {lab=rop}
N 240 -440 560 -440 {lab=rop}
N 560 -440 710 -440 {lab=rop}
N 710 -500 880 -500 {lab=rcp}
N 880 -510 880 -370 {lab=rcp}
N 240 -370 240 -440 {lab=rop}
N 200 -540 180 -540 {lab=p1}
N 600 -540 620 -540 {lab=p1b}
N 840 -540 820 -540 {lab=p1}
N 200 -340 180 -340 {lab=p2}
N 840 -340 820 -340 {lab=p2}
N 240 -540 340 -540 {lab=vss}
N 880 -540 920 -540 {lab=vss}
N 240 -340 340 -340 {lab=vss}
N 880 -340 920 -340 {lab=vss}
N 560 -540 460 -540 {lab=vdd}
N 1760 -510 1760 -440 {lab=ron}
N 1440 -510 1440 -440 {lab=ron}
N 1760 -440 1440 -440 {lab=ron}
N 1440 -440 1290 -440 {lab=ron}
N 1290 -500 1120 -500 {lab=rcn}
N 1120 -510 1120 -370 {lab=rcn}
N 1760 -370 1760 -440 {lab=ron}
N 1800 -540 1820 -540 {lab=p1}
N 1400 -540 1380 -540 {lab=p1b}
N 1160 -540 1180 -540 {lab=p1}
N 1800 -340 1820 -340 {lab=p2}
N 1160 -340 1180 -340 {lab=p2}
N 1760 -540 1660 -540 {lab=vss}
N 1120 -540 1080 -540 {lab=vss}
N 1760 -340 1660 -340 {lab=vss}
N 1120 -340 1080 -340 {lab=vss}
N 1440 -540 1540 -540 {lab=vdd}
N 240 -570 240 -640 {lab=outp}
N 560 -570 560 -640 {lab=outp}
N 880 -570 880 -700 {lab=cmfb}
N 1760 -570 1760 -640 {lab=outn}
N 1440 -570 1440 -640 {lab=outn}
N 1120 -570 1120 -700 {lab=cmfb}
N 0 -640 240 -640 {lab=outp}
N 240 -640 560 -640 {lab=outp}
N 560 -640 710 -640 {lab=outp}
N 2000 -640 1760 -640 {lab=outn}
N 1760 -640 1440 -640 {lab=outn}
N 1440 -640 1290 -640 {lab=outn}
N 710 -700 880 -700 {lab=cmfb}
N 880 -700 1000 -700 {lab=cmfb}
N 1000 -700 1120 -700 {lab=cmfb}
N 1120 -700 1290 -700 {lab=cmfb}
N 1000 -700 1000 -750 {lab=cmfb}
N 1000 -750 1060 -750 {lab=cmfb}
N 880 -310 880 -240 {lab=vbref}
N 880 -240 1000 -240 {lab=vbref}
N 1000 -240 1120 -240 {lab=vbref}
N 1120 -240 1120 -310 {lab=vbref}
N 1000 -240 1000 -210 {lab=vbref}
N 1000 -210 960 -210 {lab=vbref}
N 0 -170 240 -170 {lab=vocm}
N 240 -170 240 -310 {lab=vocm}
N 240 -170 1760 -170 {lab=vocm}
N 1760 -170 1760 -310 {lab=vocm}
N 2440 -510 2440 -440 {lab=pop}
N 2760 -510 2760 -440 {lab=pop}
N 2440 -440 2760 -440 {lab=pop}
N 2760 -440 2910 -440 {lab=pop}
N 2910 -500 3080 -500 {lab=pcp}
N 3080 -510 3080 -370 {lab=pcp}
N 2440 -370 2440 -440 {lab=pop}
N 2400 -540 2380 -540 {lab=preset}
N 2800 -540 2820 -540 {lab=presetb}
N 3040 -540 3020 -540 {lab=preset}
N 2400 -340 2380 -340 {lab=p2}
N 3040 -340 3020 -340 {lab=p2}
N 2440 -540 2540 -540 {lab=vss}
N 3080 -540 3120 -540 {lab=vss}
N 2440 -340 2540 -340 {lab=vss}
N 3080 -340 3120 -340 {lab=vss}
N 2760 -540 2660 -540 {lab=vdd}
N 3960 -510 3960 -440 {lab=pon}
N 3640 -510 3640 -440 {lab=pon}
N 3960 -440 3640 -440 {lab=pon}
N 3640 -440 3490 -440 {lab=pon}
N 3490 -500 3320 -500 {lab=pcn}
N 3320 -510 3320 -370 {lab=pcn}
N 3960 -370 3960 -440 {lab=pon}
N 4000 -540 4020 -540 {lab=preset}
N 3600 -540 3580 -540 {lab=presetb}
N 3360 -540 3380 -540 {lab=preset}
N 4000 -340 4020 -340 {lab=p2}
N 3360 -340 3380 -340 {lab=p2}
N 3960 -540 3860 -540 {lab=vss}
N 3320 -540 3280 -540 {lab=vss}
N 3960 -340 3860 -340 {lab=vss}
N 3320 -340 3280 -340 {lab=vss}
N 3640 -540 3740 -540 {lab=vdd}
N 2440 -570 2440 -640 {lab=outp}
N 2760 -570 2760 -640 {lab=outp}
N 2440 -640 2760 -640 {lab=outp}
N 2440 -640 2400 -640 {lab=outp}
N 3960 -570 3960 -640 {lab=outn}
N 3640 -570 3640 -640 {lab=outn}
N 3960 -640 3640 -640 {lab=outn}
N 3960 -640 4000 -640 {lab=outn}
N 3080 -570 3080 -700 {lab=cmfb}
N 3080 -700 3320 -700 {lab=cmfb}
N 3320 -700 3320 -570 {lab=cmfb}
N 3080 -310 3080 -240 {lab=vbref}
N 3080 -240 3320 -240 {lab=vbref}
N 3320 -240 3320 -310 {lab=vbref}
N 2440 -310 2440 -170 {lab=vocm}
N 2440 -170 3960 -170 {lab=vocm}
N 3960 -170 3960 -310 {lab=vocm}
C {devices/iopin.sym} 0 -1240 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 0 -780 0 1 {name=p_vss lab=vss}
C {devices/ipin.sym} 120 -1005 0 0 {name=p_p1 lab=p1}
C {devices/ipin.sym} 0 -80 0 0 {name=p_p2 lab=p2}
C {devices/ipin.sym} 0 -40 0 0 {name=p_rst lab=rst}
C {devices/ipin.sym} 0 -640 0 1 {name=p_outp lab=outp}
C {devices/ipin.sym} 2000 -640 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} 0 -170 0 0 {name=p_vocm lab=vocm}
C {devices/ipin.sym} 960 -210 0 0 {name=p_vbref lab=vbref}
C {devices/opin.sym} 1060 -750 0 0 {name=p_cmfb lab=cmfb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -1140 0 0 {name=Minvert_p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -870 0 0 {name=Minvert_n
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 710 -670 0 0 {name=Csense_p model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 710 -470 0 0 {name=Crefresh_p model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -540 0 0 {name=Mout_np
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -540 0 1 {name=Mout_pp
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -540 0 0 {name=Mcmfb_p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -340 2 1 {name=Mvocm_p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -340 2 1 {name=Mvbref_p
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1290 -670 0 0 {name=Csense_n model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1290 -470 0 0 {name=Crefresh_n model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 -540 0 1 {name=Mout_nn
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -540 0 0 {name=Mout_pn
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -540 0 1 {name=Mcmfb_n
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 -340 2 0 {name=Mvocm_n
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -340 2 0 {name=Mvbref_n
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 -1140 2 1 {name=Mgate_pa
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 -1140 2 1 {name=Mgate_pb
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 -990 0 0 {name=Mgate_na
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 -870 0 0 {name=Mgate_nb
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
C {sky130_fd_pr/pfet_01v8.sym} 3120 -1140 2 1 {name=Mpreset_invp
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 -870 0 0 {name=Mpreset_invn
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2910 -470 0 0 {name=Cpreset_p model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 -540 0 0 {name=Mpreset_out_np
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 -540 2 0 {name=Mpreset_out_pp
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 -540 0 0 {name=Mpreset_cmfb_p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 -340 2 1 {name=Mpreset_vocm_p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 -340 2 1 {name=Mpreset_vbref_p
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 3490 -470 0 0 {name=Cpreset_n model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3980 -540 0 1 {name=Mpreset_out_nn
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3620 -540 2 1 {name=Mpreset_out_pn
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3340 -540 0 1 {name=Mpreset_cmfb_n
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3980 -340 2 0 {name=Mpreset_vocm_n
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3340 -340 2 0 {name=Mpreset_vbref_n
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
C {devices/lab_pin.sym} 400 -1140 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -870 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -1005 2 0 {name=l3 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2600 -1140 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 -1140 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3240 -1140 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2600 -870 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3240 -870 2 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2600 -990 2 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2500 -930 0 0 {name=l10 sig_type=std_logic lab=gatemid}
C {devices/lab_pin.sym} 2440 -1140 0 0 {name=l11 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2740 -1140 0 0 {name=l12 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2440 -990 0 0 {name=l13 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2440 -870 0 0 {name=l14 sig_type=std_logic lab=rst}
C {devices/lab_wire.sym} 2970 -1080 0 1 {name=l15 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 3200 -1080 2 0 {name=l16 sig_type=std_logic lab=preset}
C {devices/lab_wire.sym} 400 -440 0 1 {name=l17 sig_type=std_logic lab=rop}
C {devices/lab_wire.sym} 795 -500 0 1 {name=l18 sig_type=std_logic lab=rcp}
C {devices/lab_pin.sym} 180 -540 0 0 {name=l19 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 620 -540 2 0 {name=l20 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 820 -540 0 0 {name=l21 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 180 -340 0 0 {name=l22 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 820 -340 0 0 {name=l23 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 340 -540 2 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -540 2 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -340 2 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -340 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -540 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1600 -440 0 0 {name=l29 sig_type=std_logic lab=ron}
C {devices/lab_wire.sym} 1205 -500 0 0 {name=l30 sig_type=std_logic lab=rcn}
C {devices/lab_pin.sym} 1820 -540 2 0 {name=l31 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1380 -540 0 0 {name=l32 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1180 -540 2 0 {name=l33 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1820 -340 2 0 {name=l34 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1180 -340 2 0 {name=l35 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1660 -540 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -540 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 -340 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -340 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 -540 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2600 -440 0 1 {name=l41 sig_type=std_logic lab=pop}
C {devices/lab_wire.sym} 2995 -500 0 1 {name=l42 sig_type=std_logic lab=pcp}
C {devices/lab_pin.sym} 2380 -540 0 0 {name=l43 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 2820 -540 2 0 {name=l44 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 3020 -540 0 0 {name=l45 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 2380 -340 0 0 {name=l46 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3020 -340 0 0 {name=l47 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2540 -540 2 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 -540 2 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 -340 2 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 -340 2 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 -540 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 3800 -440 0 0 {name=l53 sig_type=std_logic lab=pon}
C {devices/lab_wire.sym} 3405 -500 0 0 {name=l54 sig_type=std_logic lab=pcn}
C {devices/lab_pin.sym} 4020 -540 2 0 {name=l55 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 3580 -540 0 0 {name=l56 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 3380 -540 2 0 {name=l57 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 4020 -340 2 0 {name=l58 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3380 -340 2 0 {name=l59 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3860 -540 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 -540 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3860 -340 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 -340 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3740 -540 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 -640 0 0 {name=l65 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 4000 -640 2 0 {name=l66 sig_type=std_logic lab=outn}
C {devices/lab_wire.sym} 3200 -700 0 1 {name=l67 sig_type=std_logic lab=cmfb}
C {devices/lab_wire.sym} 3200 -240 0 1 {name=l68 sig_type=std_logic lab=vbref}
C {devices/lab_wire.sym} 3200 -170 0 1 {name=l69 sig_type=std_logic lab=vocm}
