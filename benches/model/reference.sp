KISTRA model reference runs
* ---------------------------------------------------------------------------
* reference.sp: settling of the reference after the supply ramp
* ---------------------------------------------------------------------------

.include @header@
.include @cells@
.include @load@

.param tramp  = 1u
.param iforce = 0

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------

vdd     vdd     0       pwl(0 0 {tramp} {vdd})
vload   vload   0       pwl(0 0 {tramp} {vdd})

* i(vsense) is the whole current that kistra_bias returns through its vss
* pin, both branches of the beta multiplier and the start-up.
vsense  biasgnd 0       0

* inp 30 mV below inn holds out low
vinp    sp      0       pwl(0 0 {tramp} 0.17)
vinn    sn      0       pwl(0 0 {tramp} 0.20)
rinp    sp      inp     100k
rinn    sn      inn     100k

* The forced run sinks current from vbp for the first 5 us, then releases it.
iforce  vbp     0       pwl(0 0 0.5u {iforce} 5u {iforce} 5.5u 0)

* ---------------------------------------------------------------------------
* Device under test and its load
* ---------------------------------------------------------------------------

xbias      vdd biasgnd vbp vbn        kistra_bias
xcore      vdd 0 vbp inp inn 0 out    kistra_core
xload      out 0 0 vload vload outb   sky130_fd_sc_hd__inv_1
cwire_vbp  vbp  0  20f

* Gear integration, because trapezoidal ringing shows on the current after the start-up kick.
.option method=gear

* ---------------------------------------------------------------------------
* Runs: fast ramp, slow ramp, forced start
* ---------------------------------------------------------------------------

* The runs of the start-up bench without its supply step. Each settling time
* is the last time the reference current lies more than 5 % from its final
* value, less the end of the ramp.
.control
set num_threads=1
set limit = 0.05
save i(vsense)

* fast ramp
tran 0.1u 200u 0 50n
let iref = i(vsense)
let final = 1e9
meas tran final avg iref from=180u to=200u
let late = (abs(iref - final) gt $limit*final)
let settle = vecmax(time * late) - 1u
echo "reference ramp=fast current=$&final settle=$&settle"

* slow ramp
alterparam tramp=1m
reset
tran 1u 1200u 0 1u
let iref = i(vsense)
let final = 1e9
meas tran final avg iref from=1150u to=1200u
let late = abs(iref - final) gt $limit*final
let settle = vecmax(time * late) - 1m
echo "reference ramp=slow current=$&final settle=$&settle"

* forced start at the fast ramp
alterparam tramp=1u
alterparam iforce=300n
reset
tran 0.1u 200u 0 50n
let iref = i(vsense)
let final = 1e9
meas tran final avg iref from=180u to=200u
echo "reference ramp=forced current=$&final settle=0"
.endc
.end
