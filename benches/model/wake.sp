KISTRA model wake runs
* ---------------------------------------------------------------------------
* wake.sp: release, wake, standby and running currents
* ---------------------------------------------------------------------------

.include @header@
.include @cells@
.include @load@
.csparam supply = {vdd}

.param iforce = 0

* ---------------------------------------------------------------------------
* Supplies, enable and inputs
* ---------------------------------------------------------------------------

vdd     vdd       0  pwl(0 0 20u {vdd})
vload   vload     0  pwl(0 0 20u {vdd})

* en rises at 300 us, its midpoint at 300.5 us
ven     enable    0  pwl(0 0 300u 0 301u {vdd})
ren     enable    en  1k

* inp 30 mV below inn holds out low
vinp    sp        0  pwl(0 0 20u 0.17)
vinn    sn        0  pwl(0 0 20u 0.20)
rinp    sp        inp  100k
rinn    sn        inn  100k

* i(vswitched) is what the enable switch passes to the reference and core,
* and i(vsense) what the reference returns through its vss pin.
vswitched switched vdda  0
vsense    biasgnd  0     0

* The forced run sinks current from vbp for 4.5 us after en rises.
iforce  vbp       0  pwl(0 0 300.5u 0 301u {iforce} 305u {iforce} 305.5u 0)

* ---------------------------------------------------------------------------
* Devices under test and their loads
* ---------------------------------------------------------------------------

xready  vdd 0 en vbn vbp switched hold out ready  kistra_ready
xbias   vdda biasgnd vbp vbn                      kistra_bias
xcore   vdda 0 vbp inp inn hold out               kistra_core
xload   out 0 0 vload vload outb                  sky130_fd_sc_hd__inv_1
xrload  ready 0 0 vload vload readyb              sky130_fd_sc_hd__inv_1

* wire estimates of the top cell
cwire_vbp   vbp   0  20f
cwire_vbn   vbn   0  10f
cwire_vdda  vdda  0  30f
cwire_hold  hold  0  10f
cwire_ready ready 0  5f

* Gear integration, because trapezoidal ringing shows on the current after the start-up kick.
.option method=gear

* ---------------------------------------------------------------------------
* Runs: natural start, forced start
* ---------------------------------------------------------------------------

* The standby current is the mean from 200 to 300 us, once vdda and the
* reference's nodes have settled with en low, and the running currents the
* mean of the last 20 us. The leaf's own running current is the supply less
* what its switch passes on. Each run lasts 1 ms after en, far beyond the
* wake target, so that a slow wake is fitted as it is and only a reference
* that never starts fails here.
.control
set num_threads=1
save i(vdd) i(vswitched) i(vsense) v(en) v(hold) v(ready) v(out)

let half     = supply/2
let stop     = 1300u
let late     = stop - 20u

* natural start
tran 0.1u $&stop 0 0.2u
let t_en         = 1e9
let t_hold       = 1e9
let t_ready      = 1e9
let hold_before  = 1e9
let ready_before = 1e9
let out_end      = 1e9
let standby      = 1e9
let running      = 1e9
let passed       = 1e9
let iref         = 1e9
meas tran t_en         when v(en)=$&half rise=1
meas tran hold_before  find v(hold) at=300u
meas tran ready_before find v(ready) at=300u
meas tran t_hold       when v(hold)=$&half fall=1 from=300u
meas tran t_ready      when v(ready)=$&half rise=1 from=300u
meas tran out_end      find v(out) at=$&stop
meas tran standby      avg i(vdd) from=200u to=300u
meas tran running      avg i(vdd) from=$&late to=$&stop
meas tran passed       avg i(vswitched) from=$&late to=$&stop
meas tran iref         avg i(vsense) from=$&late to=$&stop
let release     = t_hold - t_en
let wake        = t_ready - t_en
let idd_standby = -standby
let idd_running = -running
let idd_leaf    = -running - passed
echo "wake hold_before=$&hold_before ready_before=$&ready_before release=$&release wake=$&wake ready_at=$&t_ready late=$&late vdd=$&supply"
echo "current state=standby idd=$&idd_standby vdd=$&supply"
echo "current state=running expect=0 out=$&out_end idd=$&idd_running leaf=$&idd_leaf vdd=$&supply"
echo "reference start=natural current=$&iref"

* forced start
alterparam iforce=300n
reset
tran 0.1u $&stop 0 0.2u
let iref = 1e9
meas tran iref avg i(vsense) from=$&late to=$&stop
echo "reference start=forced current=$&iref"

* en tied to the supply ramp; the model's timers start where the ramp
* passes its lowest supply, 0.95 V, so both times are taken from there.
alterparam iforce=0
reset
alter @ven[pwl] = [ 0 0 20u $&supply ]
tran 0.1u 300u 0 0.2u
let t_floor = 20u*0.95/supply
let t_hold  = 1e9
let t_ready = 1e9
meas tran t_hold  when v(hold)=$&half fall=1 from=1u
meas tran t_ready when v(ready)=$&half rise=1 from=1u
let release = t_hold - t_floor
let wake    = t_ready - t_floor
echo "ramp release=$&release wake=$&wake vdd=$&supply"
.endc

.end
