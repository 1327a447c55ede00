KISTRA iin bench
* ---------------------------------------------------------------------------
* iin.sp: input current of each input over the range
* ---------------------------------------------------------------------------

.include $ROOT/spice/kistra_core.spice
.csparam supply = {vdd}

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------

vdd     vdd     0  pwl(0 0 20u {vdd})
vload   vload   0  pwl(0 0 20u {vdd})

vinp    sp      0  pwl(0 0 1u 0)
vinn    sn      0  pwl(0 0 1u 0)
rinp    sp      inp  100k
rinn    sn      inn  100k

* ---------------------------------------------------------------------------
* Device under test and its load
* ---------------------------------------------------------------------------

xbias  vdd 0 vbp vbn             kistra_bias
xcore  vdd 0 vbp inp inn 0 out   kistra_core
xload  out 0 0 vload vload outb  sky130_fd_sc_hd__inv_1
cwire_vbp  vbp  0  20f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

* The common mode climbs from 0 V to VDD - 0.55 V in 50 mV steps, each decided
* both ways at 30 mV and held 10 us. Two more steps put one input at each end
* of the range. Each current is the mean of the last 2 us of its step.
.control
set num_threads=1
save v(out) i(vinp) i(vinn)
let hold  = 10u
let edge  = 1u
let start = 100u
let top   = supply - 0.55
let steps = floor(top/0.05 + 0.001)

let t = start
set points_p = ( 0 0 20u 0 $&start 0 )
set points_n = ( 0 0 20u 0 $&start 0 )
let k = 0
while k <= steps + 1
  let cm = k*0.05
  let high_p = cm + 0.015
  let high_n = cm - 0.015
  if k > steps
    let high_p = top
    let high_n = 0
  end
  let ta = t + edge
  let tb = t + hold
  let tc = tb + edge
  let td = tb + hold
  set points_p = ( $points_p $&ta $&high_p $&tb $&high_p $&tc $&high_n $&td $&high_n )
  set points_n = ( $points_n $&ta $&high_n $&tb $&high_n $&tc $&high_p $&td $&high_p )
  let t = td
  let k = k + 1
end
alter @vinp[pwl] = [ $points_p ]
alter @vinn[pwl] = [ $points_n ]
let stop = t + 2u
tran 0.2u $&stop 0 1u

let t = start
let k = 0
while k <= steps + 1
  let cm = k*0.05
  if k > steps
    let cm = top/2
  end
  let tb  = t + hold
  let td  = tb + hold
  let tb0 = tb - 2u
  let td0 = td - 2u
  * A measure that finds nothing keeps its last value, so each starts from a
  * mark that fails: an undecided output and a current far over the limit.
  let inp_high = 1
  let inn_high = 1
  let out_high = supply/2
  let inp_low  = 1
  let inn_low  = 1
  let out_low  = supply/2
  meas tran inp_high avg i(vinp) from=$&tb0 to=$&tb
  meas tran inn_high avg i(vinn) from=$&tb0 to=$&tb
  meas tran out_high find v(out) at=$&tb
  meas tran inp_low  avg i(vinp) from=$&td0 to=$&td
  meas tran inn_low  avg i(vinn) from=$&td0 to=$&td
  meas tran out_low  find v(out) at=$&td
  echo "current cm=$&cm expect=1 inp=$&inp_high inn=$&inn_high out=$&out_high vdd=$&supply"
  echo "current cm=$&cm expect=0 inp=$&inp_low inn=$&inn_low out=$&out_low vdd=$&supply"
  let t = td
  let k = k + 1
end
.endc

.end
