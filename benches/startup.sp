kistra_bias start-up and stability
* ---------------------------------------------------------------------------
* startup.sp: reference start-up and stability bench
* ---------------------------------------------------------------------------

.param tramp  = 1u
.param tstep  = 200u
.param iforce = 0

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------

vdd    vdd  0    pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep+1u} {1.05*vdd})
xbias  vdd  0    vbp  kistra_bias

* The forced run sinks current from vbp for the first 5 us, then releases it.
iforce vbp  0    pwl(0 0 0.5u {iforce} 5u {iforce} 5.5u 0)

* ---------------------------------------------------------------------------
* Unit mirror as the reference meter
* ---------------------------------------------------------------------------

vload  vdd  vddl 0
xmeter meter vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeter meter mdio 0
xmdio  mdio mdio 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Core mirror load on vbp: tail 8 um, hysteresis 8 um, output 4 um, route
* ---------------------------------------------------------------------------

xtail1 tail vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtdio  tail tail 0 0      sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhyst1 hyst vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhyst2 hyst vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhyst3 hyst vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhyst4 hyst vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdio  hyst hyst 0 0      sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout1  outb vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout2  outb vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xodio  outb outb 0 0      sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire  vbp  0    10f

* Gear integration, because trapezoidal ringing shows on the meter current after the start-up kick.
.option method=gear

.save i(vmeter) i(vdd) i(vload)

* ---------------------------------------------------------------------------
* Runs: fast ramp with supply step, slow ramp, forced start
* ---------------------------------------------------------------------------

.control
set limit = 0.05

* fast ramp
tran 0.1u 250u 0 50n
let iref = i(vmeter)
meas tran ifast avg iref from=180u to=200u
let ibias = -i(vdd) - i(vload)
meas tran ibias_fast avg ibias from=180u to=200u
let late = (abs(iref - ifast) gt $limit*ifast) * (time lt 200u)
let settle_fast = vecmax(time * late) - 1u
meas tran rmax max iref from=210u to=240u
meas tran rmin min iref from=210u to=240u
meas tran rmean avg iref from=210u to=240u
let ripple = 100 * (rmax - rmin) / rmean
set fast_na   = "$&ifast"
set fast_us   = "$&settle_fast"
set ibias_na  = "$&ibias_fast"
set ripple    = "$&ripple"

* slow ramp
alterparam tramp=1m
alterparam tstep=2m
reset
tran 1u 1200u 0 1u
let iref = i(vmeter)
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
let iref = i(vmeter)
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

let iref_na    = 1e9 * fast
let iforced_na = 1e9 * forced
let ibias_na   = 1e9 * $ibias_na
let ripple_pct = $ripple
echo "settle_us = $&settle"
echo "ripple_pct = $&ripple_pct"
echo "iref_na = $&iref_na"
echo "iforced_na = $&iforced_na"
echo "ibias_na = $&ibias_na"
.endc
.end
