KISTRA icmr bench
* ---------------------------------------------------------------------------
* icmr.sp: common-mode range of the core at 30 mV
* ---------------------------------------------------------------------------

.include $ROOT/spice/kistra_core.spice

* The core's own configuration lists the core alone, so the deck brings the
* reference's netlist. Where the reference is a listed cell, signoff drops this.
.include $ROOT/build/netlist/kistra_bias.spice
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

* Two sweeps each start fresh at 0 V with inp 30 mV below inn, which sets the
* output low. The up sweep climbs in 10 mV steps to 0.3 V above VDD and the
* down sweep falls in 10 mV steps to 0.5 V below ground. The up sweep passes
* the supply because the pair still decides with both inputs at VDD on fast,
* hot transistors. At each step the core decides
* +30 mV, then -30 mV, each held 12 us, so every decision reverses the one
* before it.
.control
set num_threads=1
save v(out)
let hold            = 12u
let edge            = 1u
let start           = 100u
let spacing         = 0.01
let depth           = 0.5
let reach           = 0.3
let half_difference = 0.015

* Vectors made here live in the constant plot, so every later run sees them.
let direction = 0
let steps     = 0
let t         = 0
let k         = 0

foreach sign 1 -1
  let direction = $sign
  set sweep = up
  let steps = floor((supply + reach)/spacing + 0.5)
  if direction < 0
    set sweep = down
    let steps = floor(depth/spacing + 0.5)
  end

  let t = start
  let set_p = -half_difference
  let set_n = half_difference
  set points_p = ( 0 0 20u $&set_p $&start $&set_p )
  set points_n = ( 0 0 20u $&set_n $&start $&set_n )
  let k = 0
  while k <= steps
    let cm = direction*k*spacing
    let high_p = cm + half_difference
    let high_n = cm - half_difference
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
  let finish = t + 2u
  tran 0.2u $&finish 0 1u

  let out_set = 1e9
  meas tran out_set find v(out) at=$&start
  echo "decision sweep=$sweep cm=0 step=set expect=0 out=$&out_set vdd=$&supply"
  let t = start
  let k = 0
  while k <= steps
    let cm = direction*k*spacing
    let tb = t + hold
    let td = tb + hold
    let out_high = 1e9
    let out_low  = 1e9
    meas tran out_high find v(out) at=$&tb
    meas tran out_low  find v(out) at=$&td
    echo "decision sweep=$sweep cm=$&cm step=decide expect=1 out=$&out_high vdd=$&supply"
    echo "decision sweep=$sweep cm=$&cm step=decide expect=0 out=$&out_low vdd=$&supply"
    let t = td
    let k = k + 1
  end
end
.endc

.end
