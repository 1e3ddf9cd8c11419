trim_units: MIM capacitance of Cint, Cref, Coff and one LSB of each trim bank at the corner
* drawn as in the circuit: Cint eight array units, Cref two, Coff three, an offset LSB one bank unit
* and a gain LSB two
vintegrator integratornode 0 dc 0 ac 1
xcint1 integratornode 0 sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcint2 integratornode 0 sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcint3 integratornode 0 sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcint4 integratornode 0 sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcint5 integratornode 0 sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcint6 integratornode 0 sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcint7 integratornode 0 sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcint8 integratornode 0 sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
vreference referencenode 0 dc 0 ac 1
xcref1 referencenode 0 sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcref2 referencenode 0 sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
voffset offsetnode 0 dc 0 ac 1
xcoff1 offsetnode 0 sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcoff2 offsetnode 0 sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
xcoff3 offsetnode 0 sky130_fd_pr__cap_mim_m3_1 w=15.32 l=15.32 mult=1
voffsetlsb offsetlsbnode 0 dc 0 ac 1
xoffsetlsb offsetlsbnode 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 mult=1
vgainlsb gainlsbnode 0 dc 0 ac 1
xgainlsb1 gainlsbnode 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 mult=1
xgainlsb2 gainlsbnode 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 mult=1

.ac lin 1 1meg 1meg
.control
run
let omega = 2*pi*1meg
let cint = abs(imag(i(vintegrator)))/omega
let cref = abs(imag(i(vreference)))/omega
let coff = abs(imag(i(voffset)))/omega
let offset_lsb = abs(imag(i(voffsetlsb)))/omega
let gain_lsb = abs(imag(i(vgainlsb)))/omega
echo "cint $&cint" > trim_units.facts
echo "cref $&cref" >> trim_units.facts
echo "coff $&coff" >> trim_units.facts
echo "offset_lsb $&offset_lsb" >> trim_units.facts
echo "gain_lsb $&gain_lsb" >> trim_units.facts
.endc
.end
