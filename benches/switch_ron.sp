switch_ron: on-resistance of each switch kind at its level, refdrv plate settling

* 5 mV across each switch, gate at the phase high level
vsup vdd 0 {vdd}
vref vref 0 {vref}

* S reset and S-to-summing-node switch at vcmi
vs_lo s_lo 0 0.25
vs_hi s_hi 0 0.255
xs s_hi vdd s_lo 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* int2 sampling and CMFB refresh switch at vocm
vm_lo m_lo 0 {vdd/2}
vm_hi m_hi 0 {vdd/2+5m}
xm m_hi vdd m_lo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* refdrv pull-up at vref and pull-down at 0
vup_out up_out 0 {vref-5m}
xup vref 0 0 up_out refdrv
vdn_out dn_out 0 5m
xdn vref 0 vdd dn_out refdrv

* refdrv on the largest plate, sensor bench model of 2 pF with 1 kOhm
vin ind 0 pulse({vdd} 0 50n 2n 2n 200n 400n)
rin ind in 100
xdrv vref 0 in drv refdrv
rsensor drv plate 1k
csensor plate 0 2p

.csparam vdd={vdd}
.csparam vref={vref}

.control
op
let rs = 5m / abs(i(vs_hi))
let rm = 5m / abs(i(vm_hi))
let rup = 5m / abs(i(vup_out))
let rdn = 5m / abs(i(vdn_out))
* widths for 1 kOhm at vcmi and 5 kOhm at vocm
let ws = 4 * rs / 1000
let wm = 2 * rm / 5000
echo "r_s_ohm = $&rs"
echo "r_vocm_ohm = $&rm"
echo "r_refup_ohm = $&rup"
echo "r_refdown_ohm = $&rdn"
echo "w_s_min_um = $&ws"
echo "w_vocm_min_um = $&wm"

tran 0.05n 450n
let tol = 1e-4 * vref
let tup = -1
let tdn = -1
let tupin = -1
let tdnin = -1
meas tran tupin when v(in)={vdd/2} fall=1
meas tran tdnin when v(in)={vdd/2} rise=1
* last time the plate is outside 0.01% of vref
meas tran tup when v(plate)={vref*(1-1e-4)} rise=last from=40n to=240n
meas tran tdn when v(plate)={vref*1e-4} fall=last from=240n to=440n
if tup gt 0 and tdn gt 0 and tupin gt 0 and tdnin gt 0
  let sup = (tup - tupin) * 1e9
  let sdn = (tdn - tdnin) * 1e9
  echo "t_plate_up_ns = $&sup"
  echo "t_plate_down_ns = $&sdn"
else
  echo "switch_ron: the plate did not settle"
end
.endc
.end
