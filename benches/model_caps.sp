model_caps: capacitances of the drawn int1 and the trim banks that move charge through S, at the corner

* supplies, levels and bias currents
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vcmisource vcmi 0 dc 0.25 ac 0
vocmsource vocm 0 {vdd/2}
ibias vdd ib 5u
icm vdd ibcm 2.5u
venable en 0 {vdd}

* reset held, so that the clamps set the summing nodes, with the S and mirror switches open
vrst rst 0 {vdd}
vrstbar rstbar 0 0
vp1 p1 0 0
vp2 p2 0 {vdd}
vp1e p1e 0 0
vp2e p2e 0 0

* S held at vcmi, the plates at their p1 levels, the Cint bottom plates at vocm
vsense sense 0 dc 0.25 ac 0
voffplate offplate 0 dc {vref} ac 0
vrefplate refplate 0 dc 0 ac 0
vreturna returna 0 dc {vdd/2} ac 0
vreturnb returnb 0 dc {vdd/2} ac 0

xdut vdd 0 en p1 p2 p1e p2e rst rstbar sense offplate refplate ib ibcm vcmi vocm outp outn returna returnb
+ cmfb cmfb vdd 0 0 vdd int1

* bench-only dc path of the cmfb node
rcmfb cmfb ibcm 1g

* trim banks on S with both codes at zero, as in the conversion
vbit b 0 0
xtrim vref 0 p1 p2 b sense 0 0 0 0 0 0 0 0 0 0 0 0 trimdac

.csparam vdd_level = {vdd}

.control
save i(vsense) i(vcmisource)
let omega = 2 * pi * 100e3

* reference and offset capacitors, plate to S
alter vrefplate acmag=1
ac lin 1 100k 100k
let cref_pf = 1e12 * abs(imag(i(vsense))) / omega
echo "cref_pf = $&cref_pf"
alter vrefplate acmag=0
alter voffplate acmag=1
ac lin 1 100k 100k
let coff_pf = 1e12 * abs(imag(i(vsense))) / omega
echo "coff_pf = $&coff_pf"
alter voffplate acmag=0

* Cint of half A, through clamp A into vcmi
alter vreturna acmag=1
ac lin 1 100k 100k
let cint_pf = 1e12 * abs(imag(i(vcmisource))) / omega
echo "cint_pf = $&cint_pf"
alter vreturna acmag=0

* both summing nodes through their clamps, then S and the mirror on vcmi through their reset
* switches. S moves with vcmi, so the coupling among S, the mirror and the summing nodes drops
* out as it does for the islands' common mode
alter vcmisource acmag=1
alter vsense acmag=1
ac lin 1 100k 100k
let c_summing_pf = 1e12 * abs(imag(i(vcmisource))) / omega / 2 - ac3.cint_pf
echo "c_summing_pf = $&c_summing_pf"
alter vp1e dc = $&vdd_level
ac lin 1 100k 100k
let c_mirror_pf = 1e12 * abs(imag(i(vcmisource))) / omega - 2 * (ac3.cint_pf + ac4.c_summing_pf)
let c_sense_pf = 1e12 * abs(imag(i(vsense))) / omega
echo "c_mirror_pf = $&c_mirror_pf"
echo "c_sense_pf = $&c_sense_pf"
.endc
.end
