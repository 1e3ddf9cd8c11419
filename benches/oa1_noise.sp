oa1 and switch noise frozen on the sense node in the integrate (p2) and reset (p1) configurations

.param cx = 2.0p
.param tclk = 1u
.param decimation = 86
.csparam tclk_value = {tclk}
.csparam decimation_value = {decimation}
.csparam vdd_value = {vdd}
.csparam vref_value = {vref}

* supplies and levels
Vsupply vdd 0 {vdd}
Vlogic vdda 0 {vdd}
Vreference vref 0 {vref}
Vcmi vcmi 0 0.25
Vocm vocm 0 {vdd/2}
Ibias2 vdda ib2 5u
Ibias1 vdda ib1 5u
* cmfb1's reference, a replica of the output sinks' density as int1 holds it
Icm vdda ibcm 2.5u
Xreplica ibcm ibcm 0 0 sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OA1 with its chopper held in the straight state
.subckt oa1static vdd vss en ib inp inn outp outn cmfb vdda
x1 vdd vss en ib inp inn outp outn cmfb vdda vss vss vdda oa1
.ends

* .noise asks for an input source; this one reaches nothing
Vnoise noisein 0 dc 0 ac 1
Rnoise noisein 0 1k noisy=0

* bench-only paths are noiseless, because 1 GOhm into a bare node would swamp the low band;
* the summing nodes take 10 TOhm, so that their paths leave the loop's noise gain alone above 1 Hz
.subckt cmlevel cmfb reference outp outn vocm
bcm level 0 v = v(reference) + 0.5*(v(outp) + v(outn)) - v(vocm)
rcm cmfb level 1g noisy=0
.ends

* sense network of half A: pad, sensor, Coff, Cref and the trim banks
.subckt sensenet sense drv offplate refplate vref vss p1 p2 b
cpad sense vss 2p
rsensor drv plate 1k
csensor plate sense {cx}
xcoff1 sense offplate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xcoff2 sense offplate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xcoff3 sense offplate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xcref1 sense refplate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xcref2 sense refplate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xtrim vref vss p1 p2 b sense vss vss vss vss vss vss vss vss vss vss vss vss trimdac
cwse sense vss 30f
.ends

* half B's mirror: Cref_B, Cbal and the replica held on vss
.subckt mirrornet mirror vss
xcrefb1 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xcrefb2 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xcbal1 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xcbal2 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xcbal3 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xreplica1 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xreplica2 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xreplica3 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xreplica4 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xreplica5 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xreplica6 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xreplica7 mirror vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
cwmi mirror vss 30f
.ends

* eight 0.5 pF units of Cint on one half
.subckt cint top bottom
xunit1 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xunit2 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xunit3 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xunit4 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xunit5 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xunit6 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xunit7 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xunit8 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
.ends

* integrate configuration, p2 high: S joined to half A's summing node, the mirror to half B's
Xamp2 vdd 0 vdda ib2 suma2 sumb2 outp2 outn2 cm2 vdda oa1static
Xcmfb2 vdda 0 0 vdda 0 outp2 outn2 vocm ibcm cm2 cmfb1
Xlevel2 cm2 ibcm outp2 outn2 vocm cmlevel
Xcinta2 suma2 outn2 cint
Xcintb2 sumb2 outp2 cint
Cwsa2 suma2 0 20f
Cwsb2 sumb2 0 20f
Cwop2 outp2 0 30f
Cwon2 outn2 0 30f
Rdca2 suma2 vcmi 1e13 noisy=0
Rdcb2 sumb2 vcmi 1e13 noisy=0
Xresa2 sense2 0 resa2 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Vresa2 vcmi resa2 0
Xjoina2 sense2 vdda joina2 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Vjoina2 joina2 suma2 0
Xresb2 mirror2 0 resb2 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Vresb2 vcmi resb2 0
Xjoinb2 mirror2 vdda joinb2 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Vjoinb2 joinb2 sumb2 0
Xsense2 sense2 drv2 offplate2 refplate2 vref 0 0 vdda 0 sensenet
Xmirror2 mirror2 0 mirrornet
* p2 plate levels at b = 0: drive plate at vref, offset plate at 0, reference plate at vref
Xdrive2 vref 0 0 drv2 refdrv
Xoffset2 vref 0 vdda offplate2 refdrv
Xreference2 vref 0 0 refplate2 refdrv

* island charges of S and the mirror from the currents through both of their switches,
* integrated on 1 pF, so v(charge2) is (QA - QB) / 1 pF; counting the open switch as well
* keeps its leakage noise from piling up as charge that the island never holds
Fresa2 0 charge2 Vresa2 1
Fjoina2 charge2 0 Vjoina2 1
Fresb2 charge2 0 Vresb2 1
Fjoinb2 0 charge2 Vjoinb2 1
Ccharge2 charge2 0 1p
Rcharge2 charge2 0 1e13 noisy=0

* reset configuration, p1 high: S and the mirror reset to vcmi, OA1 holding with int2's sampling load
Xamp1 vdd 0 vdda ib1 suma1 sumb1 outp1 outn1 cm1 vdda oa1static
Xcmfb1 vdda 0 vdda 0 0 outp1 outn1 vocm ibcm cm1 cmfb1
Xlevel1 cm1 ibcm outp1 outn1 vocm cmlevel
Xcinta1 suma1 outn1 cint
Xcintb1 sumb1 outp1 cint
Cwsa1 suma1 0 20f
Cwsb1 sumb1 0 20f
Cwop1 outp1 0 30f
Cwon1 outn1 0 30f
Rdca1 suma1 vcmi 1e13 noisy=0
Rdcb1 sumb1 vcmi 1e13 noisy=0
Xsample1a int2a outn1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
Xsample1b int2b outp1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
Xtopresa1 int2a vdda vcmi 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtopresb1 int2b vdda vcmi 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xresa1 sense1 vdda resa1 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Vresa1 vcmi resa1 0
Xjoina1 sense1 0 joina1 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Vjoina1 joina1 suma1 0
Xresb1 mirror1 vdda resb1 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Vresb1 vcmi resb1 0
Xjoinb1 mirror1 0 joinb1 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Vjoinb1 joinb1 sumb1 0
Xsense1 sense1 drv1 offplate1 refplate1 vref 0 vdda 0 0 sensenet
Xmirror1 mirror1 0 mirrornet
* p1 plate levels at b = 0: drive plate at 0, offset plate at vref, reference plate at 0
Xdrive1 vref 0 vdda drv1 refdrv
Xoffset1 vref 0 0 offplate1 refdrv
Xreference1 vref 0 vdda refplate1 refdrv
Fresa1 0 charge1 Vresa1 1
Fjoina1 charge1 0 Vjoina1 1
Fresb1 charge1 0 Vresb1 1
Fjoinb1 0 charge1 Vjoinb1 1
Ccharge1 charge1 0 1p
Rcharge1 charge1 0 1e13 noisy=0

* capacitance meters for the corner's values: all of S, the trim bank, one array unit, the mirror
Xmetersense metersense drvm offm refm vref 0 0 vdda 0 sensenet
Xmeterres metersense 0 vcmi 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xmeterjoin metersense 0 vcmi 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Vdrvm drvm 0 0
Voffm offm 0 0
Vrefm refm 0 0
Xmetertrim vref 0 0 vdda 0 metertrim 0 0 0 0 0 0 0 0 0 0 0 0 trimdac
Xmeterunit meterunit 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
Xmetermirror metermirror 0 mirrornet
Imetersense 0 metersense dc 0 ac 1
Imetertrim 0 metertrim dc 0 ac 1
Imeterunit 0 meterunit dc 0 ac 1
Imetermirror 0 metermirror dc 0 ac 1
Rmetersense metersense vcmi 1g noisy=0
Rmetertrim metertrim vcmi 1g noisy=0
Rmeterunit meterunit vcmi 1g noisy=0
Rmetermirror metermirror vcmi 1g noisy=0

* gate capacitance of OA1's input pair from one input through its closed chopper switch,
* OA1 at p2's bias (inputs at vcmi, outputs on the Cint loads) with its loop left open at ac
Ibias3 vdda ib3 5u
Xamp3 vdd 0 vdda ib3 metergate gate3 outp3 outn3 cm3 vdda oa1static
Xcmfb3 vdda 0 0 vdda 0 outp3 outn3 vocm ibcm cm3 cmfb1
Xlevel3 cm3 ibcm outp3 outn3 vocm cmlevel
Xcinta3 vcmi outn3 cint
Xcintb3 vcmi outp3 cint
Vgate3 gate3 vcmi 0
Imetergate 0 metergate dc 0 ac 1
Rmetergate metergate vcmi 1g noisy=0

.control
save all
op

* capacitances at 100 kHz, where the sensor's 1 kOhm is far below the reactance
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let c_s = -1 / (omega * imag(v(metersense)))
let c_trim = -1 / (omega * imag(v(metertrim)))
let c_unit = -1 / (omega * imag(v(meterunit)))
let c_mirror = -1 / (omega * imag(v(metermirror)))
let c_gate = -1 / (omega * imag(v(metergate)))
let c_s_pf = 1e12 * c_s
let c_trim_pf = 1e12 * c_trim
let c_unit_pf = 1e12 * c_unit
let c_mirror_pf = 1e12 * c_mirror
let c_gate_pf = 1e12 * c_gate
echo "c_s_pf = $&c_s_pf"
echo "c_trim_pf = $&c_trim_pf"
echo "c_unit_pf = $&c_unit_pf"
echo "c_mirror_pf = $&c_mirror_pf"
echo "c_gate_pf = $&c_gate_pf"

* integrate configuration, wide band: charge at S per sampling and OA1's output noise
noise v(charge2) vnoise dec 40 1 10g
setplot noise2
let q_p2_ac = 1e18 * 1e-12 * onoise_total
echo "q_p2_ac = $&q_p2_ac"
noise v(outp2,outn2) vnoise dec 40 1 10g
setplot noise4
let oa1_out_noise_uv = 1e6 * onoise_total
echo "oa1_out_noise_uv = $&oa1_out_noise_uv"

* the same charge below fs/2, bare and weighted by the sinc3 response, for its low band
let nyquist = 0.5 / tclk_value
noise v(charge2) vnoise dec 200 1 $&nyquist
setplot noise5
let density = (1e18 * 1e-12 * onoise_spectrum)^2
let angle = pi * frequency * tclk_value
let response = (sin(decimation_value * angle) / (decimation_value * sin(angle)))^6
let low = integ(density)
let weighted = integ(density * response)
let q_p2_low_ac = sqrt(low[length(low) - 1])
let q_p2_low_code_ac = sqrt(weighted[length(weighted) - 1])
echo "q_p2_low_ac = $&q_p2_low_ac"
echo "q_p2_low_code_ac = $&q_p2_low_code_ac"

* the same band turned by the chopper, which sinc3 weights at fs/2 - f; written from fs/2,
* |sin(D pi f T) / (D cos(pi f T))| of even D stays finite there. Its main lobe, 11.6 kHz
* wide, is too narrow for the log sweep and takes a linear one over the last 40 kHz. A
* picoradian off fs/2 keeps 0/0 away
let nyquist = 0.5 / tclk_value
let chop_start = nyquist - 40e3
let away = pi * tclk_value * (nyquist - frequency) + 1e-12
let chopped = (sin(decimation_value * away) / (decimation_value * sin(away)))^6
let chop_far = integ(density * chopped * (frequency lt chop_start))
let chop_far_end = chop_far[length(chop_far) - 1]
noise v(charge2) vnoise lin 401 $&chop_start $&nyquist
setplot noise7
let density = (1e18 * 1e-12 * onoise_spectrum)^2
let nyquist = 0.5 / tclk_value
let away = pi * tclk_value * (nyquist - frequency) + 1e-12
let chopped = (sin(decimation_value * away) / (decimation_value * sin(away)))^6
let chop_near = integ(density * chopped)
let q_p2_low_chop_code_ac = sqrt(noise5.chop_far_end + chop_near[length(chop_near) - 1])
echo "q_p2_low_chop_code_ac = $&q_p2_low_chop_code_ac"

* reset configuration: charge at S and the mirror per reset, OA1's hold noise seen by int2
noise v(charge1) vnoise dec 40 1 10g
setplot noise10
let q_p1_ac = 1e18 * 1e-12 * onoise_total
echo "q_p1_ac = $&q_p1_ac"
noise v(outp1,outn1) vnoise dec 40 1 10g
setplot noise12
let oa1_out_noise_p1_uv = 1e6 * onoise_total
echo "oa1_out_noise_p1_uv = $&oa1_out_noise_p1_uv"
.endc

.end
