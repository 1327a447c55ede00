KISTRA model core runs
* ---------------------------------------------------------------------------
* core.sp: trip points, delays, currents and range of the core
* ---------------------------------------------------------------------------

.include @header@
.include @cells@
.include @load@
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

* The static trip points come from the search of the hysteresis bench, at
* inn = 0, 1/8, 1/4 and 3/8 of VDD for the fit and at the code 8 tap, which
* the fit leaves out. inn holds the common mode and inp finds each trip
* point in three passes of falling rate. The coarse pass ramps 40 mV either
* side of the common mode. Each later approach drives inp 20 mV past the
* other trip point of the pass before, steps to a start inside the band,
* holds, and ramps through its own trip point. The medium pass starts at the
* other coarse trip point. The final pass starts inside the medium trip point
* by 0.3 mV plus half the coarse to medium shift, which exceeds the lag left
* at the medium rate, and is repeated from a fresh reset at half the rate.
*
* At the code 8 tap inp then steps from 30 mV beyond the other static trip
* point to 5, 10, 20 and 50 mV beyond each static trip point, with 1 us
* edges, as the near run of the delay bench does. As its far run does, inp
* also steps to 10 and 20 mV beyond from the ends of the input range: from
* 0 V, or 30 mV below the falling trip point where that is lower, and from
* VDD - 0.55 V, or 30 mV above the rising trip point where that is higher.
* The delay runs from the edge midpoint to out crossing VDD/2. The input and
* supply currents are taken in the two states set 30 mV beyond the trip
* points.
*
* The input range is found by the full sweep of the input-range bench at the
* corner's VDD, in 10 mV steps, so its edges are those of that bench.
.control
set num_threads=1
save v(out) v(sp) i(vinn) i(vdd)

* ---------------------------------------------------------------------------
* Static trip points
* ---------------------------------------------------------------------------

* rates in V/s
let coarse_rate = 500
let medium_rate = 40
let final_rate  = 5

let settle       = 100u
let hold         = 20u
let edge         = 1u
let window       = 0.04
let reset_depth  = 0.02
let overshoot    = 0.2m
let least_margin = 0.3m

* A 3 us step moves the final ramp by 15 uV, far below the 0.2 mV proof.
let coarse_step = 1u
let fine_step   = 3u

* delay steps
let opening = 150u
let period  = 160u

* input range sweeps
let range_hold      = 12u
let start           = 100u
let spacing         = 0.01
let depth           = 0.5
let reach           = 0.3
let half_difference = 0.015

let half    = supply/2
let eighth  = supply/8
let quarter = supply/4
let three   = 3*supply/8
let tap8    = 9*supply/48
let top     = supply - 0.55

* Vectors made here live in the constant plot, so every later pass sees them.
let previous_rise = 0
let previous_fall = 0
let coarse_rise   = 0
let coarse_fall   = 0
let coarse_own    = 0
let margin        = 0
let rate          = 0
let step          = 0
let direction     = 0
let own           = 0
let other         = 0
let reset_level   = 0
let start_level   = 0
let target_level  = 0
let t             = 0
let lost          = 0
let ramp_from     = vector(4)
let ramp_to       = vector(4)
let before        = vector(4)
let trip          = vector(4)
let steps         = 0
let k             = 0
let cm            = 0
let set_low       = 1e9
let set_high      = 1e9
let far_low       = 1e9
let far_high      = 1e9

foreach cm 0 $&eighth $&quarter $&three $&tap8
  alter @vinn[pwl] = [ 0 0 20u $cm ]
  let previous_rise = $cm + window
  let previous_fall = $cm - window
  let before        = vector(4)*0 + 1e9
  let trip          = vector(4)*0 + 1e9

  * passes 1 coarse, 2 medium, 3 final
  foreach pass 1 2 3
    set approaches = ( 0 1 )
    let rate   = medium_rate
    let step   = fine_step
    * A 1 V margin starts each approach at the other trip point.
    let margin = 1
    if $pass = 1
      let rate = coarse_rate
      let step = coarse_step
    end
    if $pass = 3
      set approaches = ( 0 1 2 3 )
    end

    * input sequence
    let reset_level = previous_fall - reset_depth
    set points = ( 0 0 20u $&reset_level )
    let t = settle
    foreach approach $approaches
      let direction = 1 - 2*($approach % 2)
      if direction > 0
        let own        = previous_rise
        let other      = previous_fall
        let coarse_own = coarse_rise
      else
        let own        = previous_fall
        let other      = previous_rise
        let coarse_own = coarse_fall
      end
      if $pass = 3
        let rate   = final_rate/(1 + floor($approach/2))
        let margin = least_margin + direction*(coarse_own - own)/2
      end
      let reset_level  = other - direction*reset_depth
      let start_level  = own - direction*min(margin, direction*(own - other))
      let target_level = own + direction*overshoot
      let t_reset  = t + edge
      let t_start  = t_reset + hold
      let t_settle = t_start + edge
      let t_ramp   = t_settle + hold
      let t_target = t_ramp + direction*(target_level - start_level)/rate
      let t        = t_target + hold
      let ramp_from[$approach] = t_ramp
      let ramp_to[$approach]   = t
      set points = ( $points $&t_reset $&reset_level $&t_start $&reset_level $&t_settle $&start_level $&t_ramp $&start_level $&t_target $&target_level $&t $&target_level )
    end
    alter @vinp[pwl] = [ $points ]
    tran 0.2u $&t 0 $&step

    * trip point of each approach
    foreach approach $approaches
      let direction = 1 - 2*($approach % 2)
      let t_ramp = ramp_from[$approach]
      let t      = ramp_to[$approach]
      let found_before = 1e9
      let found_trip   = 1e9
      meas tran found_before find v(out) at=$&t_ramp
      if direction > 0
        meas tran found_trip find v(sp) when v(out)=$&half rise=1 from=$&t_ramp to=$&t
      else
        meas tran found_trip find v(sp) when v(out)=$&half fall=1 from=$&t_ramp to=$&t
      end
      let before[$approach] = found_before
      let trip[$approach]   = found_trip
      echo "search cm=$cm pass=$pass approach=$approach before=$&found_before value=$&found_trip"
    end
    let previous_rise = trip[0]
    let previous_fall = trip[1]
    if $pass = 1
      let coarse_rise = trip[0]
      let coarse_fall = trip[1]
    end

    * Stop after a lost trip point, because its 1e9 mark would set ramps
    * lasting years.
    let lost = (abs(previous_rise) gt 1e3) + (abs(previous_fall) gt 1e3)
    if lost > 0
      break
    end
  end

  let rise_before      = before[0]
  let rise_trip        = trip[0]
  let rise_before_half = before[2]
  let rise_trip_half   = trip[2]
  let fall_before      = before[1]
  let fall_trip        = trip[1]
  let fall_before_half = before[3]
  let fall_trip_half   = trip[3]
  echo "trip cm=$cm edge=rise before=$&rise_before value=$&rise_trip before_half=$&rise_before_half value_half=$&rise_trip_half vdd=$&supply"
  echo "trip cm=$cm edge=fall before=$&fall_before value=$&fall_trip before_half=$&fall_before_half value_half=$&fall_trip_half vdd=$&supply"

  * The code 8 tap is the last common mode, and each run makes a new plot,
  * so its trip points pass to the steps as strings.
  set tap8_rise = "$&rise_trip_half"
  set tap8_fall = "$&fall_trip_half"
end

* ---------------------------------------------------------------------------
* Delay against overdrive, input and supply current
* ---------------------------------------------------------------------------

* Each near overdrive takes 160 us: the rise step at its start, the set high
* at 40 us, the fall step at 80 us and the set low at 120 us. Each far
* overdrive takes 160 us too: the far low at its start, the rise step at
* 40 us, the far high at 80 us and the fall step at 120 us. The steps run at
* 50 ns at most, because the 0.5 us of the delay bench puts the 10 mV delay
* 9 % short at tt.
let lost = (abs($tap8_rise) gt 1e3) + (abs($tap8_fall) gt 1e3)
if lost = 0
  let set_low  = $tap8_fall - 0.03
  let set_high = $tap8_rise + 0.03
  let far_low  = min(0, set_low)
  let far_high = max(top, set_high)
  alter @vinn[pwl] = [ 0 0 20u $&tap8 ]
  set points = ( 0 0 20u $&set_low $&opening $&set_low )
  let t = opening
  foreach overdrive 0.005 0.01 0.02 0.05
    let step_high = $tap8_rise + $overdrive
    let step_low  = $tap8_fall - $overdrive
    let t_rise     = t
    let t_rise_end = t + edge
    let t_high     = t + period/4
    let t_high_end = t_high + edge
    let t_fall     = t + period/2
    let t_fall_end = t_fall + edge
    let t_low      = t + 3*period/4
    let t_low_end  = t_low + edge
    let t          = t + period
    set points = ( $points $&t_rise_end $&step_high $&t_high $&step_high $&t_high_end $&set_high $&t_fall $&set_high $&t_fall_end $&step_low $&t_low $&step_low $&t_low_end $&set_low $&t $&set_low )
  end
  foreach overdrive 0.01 0.02
    let step_high = $tap8_rise + $overdrive
    let step_low  = $tap8_fall - $overdrive
    let t_low      = t + edge
    let t_rise     = t + period/4
    let t_rise_end = t_rise + edge
    let t_high     = t + period/2
    let t_high_end = t_high + edge
    let t_fall     = t + 3*period/4
    let t_fall_end = t_fall + edge
    let t          = t + period
    set points = ( $points $&t_low $&far_low $&t_rise $&far_low $&t_rise_end $&step_high $&t_high $&step_high $&t_high_end $&far_high $&t_fall $&far_high $&t_fall_end $&step_low $&t $&step_low )
  end
  alter @vinp[pwl] = [ $points ]
  tran 0.05u $&t 0 0.05u
end

* near steps
let t = opening
foreach overdrive 0.005 0.01 0.02 0.05
  let t_rise = t
  let t_high = t + period/4
  let t_fall = t + period/2
  let t_low  = t + 3*period/4
  let rise_before = 1e9
  let rise_delay  = 1e9
  let fall_before = 1e9
  let fall_delay  = 1e9
  if lost = 0
    let found_before = 1e9
    let found_cross  = 1e9
    meas tran found_before find v(out) at=$&t_rise
    meas tran found_cross  when v(out)=$&half rise=1 from=$&t_rise to=$&t_high
    let rise_before = found_before
    let rise_delay  = found_cross - t_rise - edge/2
    let found_before = 1e9
    let found_cross  = 1e9
    meas tran found_before find v(out) at=$&t_fall
    meas tran found_cross  when v(out)=$&half fall=1 from=$&t_fall to=$&t_low
    let fall_before = found_before
    let fall_delay  = found_cross - t_fall - edge/2
  end
  echo "delay overdrive=$overdrive start=near edge=rise before=$&rise_before value=$&rise_delay from=$&set_low vdd=$&supply"
  echo "delay overdrive=$overdrive start=near edge=fall before=$&fall_before value=$&fall_delay from=$&set_high vdd=$&supply"
  let t = t + period
end

* far steps
foreach overdrive 0.01 0.02
  let t_rise = t + period/4
  let t_high = t + period/2
  let t_fall = t + 3*period/4
  let t_end  = t + period
  let rise_before = 1e9
  let rise_delay  = 1e9
  let fall_before = 1e9
  let fall_delay  = 1e9
  if lost = 0
    let found_before = 1e9
    let found_cross  = 1e9
    meas tran found_before find v(out) at=$&t_rise
    meas tran found_cross  when v(out)=$&half rise=1 from=$&t_rise to=$&t_high
    let rise_before = found_before
    let rise_delay  = found_cross - t_rise - edge/2
    let found_before = 1e9
    let found_cross  = 1e9
    meas tran found_before find v(out) at=$&t_fall
    meas tran found_cross  when v(out)=$&half fall=1 from=$&t_fall to=$&t_end
    let fall_before = found_before
    let fall_delay  = found_cross - t_fall - edge/2
  end
  echo "delay overdrive=$overdrive start=far edge=rise before=$&rise_before value=$&rise_delay from=$&far_low vdd=$&supply"
  echo "delay overdrive=$overdrive start=far edge=fall before=$&fall_before value=$&fall_delay from=$&far_high vdd=$&supply"
  let t = t + period
end

* Each current is the mean of the last 10 us of the first set high and set low.
let high_from = opening + period/2 - 10u
let high_to   = opening + period/2
let low_from  = opening + period - 10u
let low_to    = opening + period
let out_high  = 1e9
let out_low   = 1e9
let inn_high  = 1e9
let inn_low   = 1e9
let idd_high  = 1e9
let idd_low   = 1e9
if lost = 0
  meas tran out_high find v(out) at=$&high_to
  meas tran out_low  find v(out) at=$&low_to
  meas tran inn_high avg i(vinn) from=$&high_from to=$&high_to
  meas tran inn_low  avg i(vinn) from=$&low_from to=$&low_to
  meas tran idd_high avg i(vdd) from=$&high_from to=$&high_to
  meas tran idd_low  avg i(vdd) from=$&low_from to=$&low_to
end
* ngspice counts a source's current from its positive node through it, so the
* current into the pin and into the circuit's supply are both negated.
let into_inn_high = -inn_high
let into_inn_low  = -inn_low
let supply_high   = -idd_high
let supply_low    = -idd_low
echo "current state=high expect=1 out=$&out_high inn=$&into_inn_high idd=$&supply_high vdd=$&supply"
echo "current state=low expect=0 out=$&out_low inn=$&into_inn_low idd=$&supply_low vdd=$&supply"

* ---------------------------------------------------------------------------
* Input range
* ---------------------------------------------------------------------------

* Two sweeps each start fresh at 0 V with inp 30 mV below inn, which sets the
* output low. The up sweep climbs in 10 mV steps to 0.3 V above VDD and the
* down sweep falls in 10 mV steps to 0.5 V below ground. At each step the
* core decides +30 mV, then -30 mV, each held 12 us.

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
    let tb = t + range_hold
    let tc = tb + edge
    let td = tb + range_hold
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
    let tb = t + range_hold
    let td = tb + range_hold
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
