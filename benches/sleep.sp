sleep: enable held low, supply current from a transient
.param cx=1.5p
.param tsupply=0
.param ten=1.45u
.param ven=0
.include $ROOT/benches/harness.sp

.tran 20n 20u uic
.control
save i(vsupply)
run
meas tran idd_sleep avg i(vsupply) from=15u to=20u
let idd_ua = -idd_sleep*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
