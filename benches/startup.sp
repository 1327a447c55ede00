KISTRA startup bench
* ---------------------------------------------------------------------------
* startup.sp: reference start-up and stability under the core
* ---------------------------------------------------------------------------

.include $ROOT/spice/kistra_core.spice

.param tramp  = 1u
.param tstep  = 200u
.param iforce = 0

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------

vdd     vdd     0       pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep+1u} {1.05*vdd})
vload   vload   0       pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep+1u} {1.05*vdd})

* i(vsense) is the whole current that kistra_bias returns through its vss
* pin: the resistor branch, the sense and vbn branches and the start-up. The
* vdd pin is not used, because during the step it also carries the charge
* that the vbp decoupling passes on to the core's gates and the wire. The
* sense branch runs with little Vsd at ss_cold, so this sum moves more with
* the supply than the resistor current alone does.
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
* Runs: fast ramp with supply step, slow ramp, forced start
* ---------------------------------------------------------------------------

* The step's edge ends at 201 us. The stability window runs from there for
* 40 us, and the lasting shift compares 180 to 200 us with 300 to 320 us.
.control
set num_threads=1
set limit = 0.05
save i(vsense)

* fast ramp
tran 0.1u 322u 0 50n
let iref = i(vsense)
meas tran ifast  avg iref from=180u to=200u
meas tran iafter avg iref from=300u to=320u
let late = (abs(iref - ifast) gt $limit*ifast) * (time lt 200u)
let settle_fast = vecmax(time * late) - 1u
meas tran rmax  max iref from=201u to=241u
meas tran rmin  min iref from=201u to=241u
meas tran rmean avg iref from=201u to=241u
let ripple = 100 * (rmax - rmin) / rmean
let shift  = 100 * (iafter - ifast) / ifast
set fast_na = "$&ifast"
set fast_us = "$&settle_fast"
set ripple  = "$&ripple"
set shift   = "$&shift"

* slow ramp
alterparam tramp=1m
alterparam tstep=2m
reset
tran 1u 1200u 0 1u
let iref = i(vsense)
meas tran islow avg iref from=1150u to=1200u
let late = abs(iref - islow) gt $limit*islow
let settle_slow = vecmax(time * late) - 1m
set slow_na = "$&islow"
set slow_us = "$&settle_slow"

* forced start at the fast ramp
alterparam tramp=1u
alterparam tstep=2m
alterparam iforce=300n
reset
tran 0.1u 200u 0 50n
let iref = i(vsense)
meas tran iforced avg iref from=180u to=200u
set forced_na = "$&iforced"

* figures
let fast    = $fast_na
let slow    = $slow_na
let forced  = $forced_na
let worst   = ($fast_us + $slow_us + abs($fast_us - $slow_us)) / 2
let settle  = 1e6 * (worst + abs(worst)) / 2
let miss    = (abs(fast - forced) + abs(slow - forced) + abs(abs(fast - forced) - abs(slow - forced))) / 2

* A ramp that leaves the reference in its zero-current state also settles, to leakage.
* Compare both ramps with the forced run and fail the figure on the run length when they differ.
if miss gt $limit*forced
  let settle = 1200
end
* A forced run that holds no current leaves nothing to compare with, so it fails too.
if forced lt 10n
  let settle = 1200
end

let iref_na        = 1e9 * fast
let iforced_na     = 1e9 * forced
let ripple_pct     = $ripple
let line_shift_pct = $shift
echo "settle_us = $&settle"
echo "ripple_pct = $&ripple_pct"
echo "line_shift_pct = $&line_shift_pct"
echo "iref_na = $&iref_na"
echo "iforced_na = $&iforced_na"
.endc
.end
