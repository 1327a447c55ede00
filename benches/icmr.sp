KISTRA icmr bench
* ---------------------------------------------------------------------------
* icmr.sp: common-mode range of the core at 30 mV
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

xbias  vdd 0 vbp                 kistra_bias
xcore  vdd 0 vbp inp inn out     kistra_core
xload  out 0 0 vload vload outb  sky130_fd_sc_hd__inv_1
cwire_vbp  vbp  0  20f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

* The common mode climbs from 0 V in 10 mV steps to VDD - 0.3 V. At each step
* the core decides +30 mV, then -30 mV, each held 12 us, so every decision
* reverses the one before it.
.control
set num_threads=1
save v(out) v(sp) v(sn)
let hold  = 12u
let edge  = 1u
let start = 100u
let steps = floor((supply - 0.3)/0.01 + 0.5)

let t = start
set points_p = ( 0 0 20u -0.015 $&start -0.015 )
set points_n = ( 0 0 20u 0.015 $&start 0.015 )
let k = 0
while k <= steps
  let cm = k*0.01
  let high_p = cm + 0.015
  let high_n = cm - 0.015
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

meas tran out_start find v(out) at=$&start
echo "decision cm=0 expect=0 out=$&out_start vdd=$&supply"
let t = start
let k = 0
while k <= steps
  let cm = k*0.01
  let tb = t + hold
  let td = tb + hold
  meas tran out_high find v(out) at=$&tb
  meas tran out_low  find v(out) at=$&td
  echo "decision cm=$&cm expect=1 out=$&out_high vdd=$&supply"
  echo "decision cm=$&cm expect=0 out=$&out_low vdd=$&supply"
  let t = td
  let k = k + 1
end
.endc

.end
