KISTRA delay bench
* ---------------------------------------------------------------------------
* delay.sp: propagation delay 10 mV beyond each static trip point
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

* At each common mode inn holds the common mode and inp first finds each
* trip point in three passes of falling rate. The coarse pass ramps 40 mV
* either side of the common mode. Each later approach drives inp 20 mV past the
* other trip point of the pass before, steps to a start inside the band, holds,
* and ramps through its own trip point. The medium pass starts at the other
* coarse trip point. The final pass starts inside the medium trip point by
* 0.3 mV plus half the coarse to medium shift, which exceeds the lag left at
* the medium rate, and is repeated from a fresh reset at half the rate.
*
* A near run then steps inp from 30 mV below the static falling trip point to
* 10 mV above the static rising one at 150 us, and to 10 mV below the static
* falling one at 200 us, each with a 1 us edge. A far run takes the same two
* steps from the ends of the input range instead: from 0 V, or 30 mV below the
* falling trip point where that is lower, and from VDD - 0.55 V, or 30 mV
* above the rising trip point where that is higher. The off side of the pair
* then starts from nearly no current, which the near run never sees. The
* delay runs from the edge midpoint to out crossing VDD/2.
.control
set num_threads=1
save v(out) v(sp)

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

let half = supply/2
let top  = supply - 0.55
let mid  = top/2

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
let rise_delay    = 0
let fall_delay    = 0
let rise_steady   = 0
let fall_steady   = 0

foreach cm 0 $&mid $&top
  alter @vinn[pwl] = [ 0 0 20u $cm ]
  let previous_rise = $cm + window
  let previous_fall = $cm - window
  let before        = vector(4)*0 + 1e9
  let trip          = vector(4)*0 + 1e9
  let rise_delay    = 1e9
  let fall_delay    = 1e9
  let rise_steady   = 1e9
  let fall_steady   = 1e9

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

  * steps from the static trip points, near and far
  * Each run makes a new plot, so the trip points pass to the steps as strings.
  let lost = (abs(rise_trip_half) gt 1e3) + (abs(fall_trip_half) gt 1e3)
  set rise_static = "$&rise_trip_half"
  set fall_static = "$&fall_trip_half"
  foreach far 0 1
    set start = near
    if $far = 1
      set start = far
    end
    let rise_steady = 1e9
    let rise_delay  = 1e9
    let fall_steady = 1e9
    let fall_delay  = 1e9
    if lost = 0
      let set_low   = $fall_static - 0.03
      let set_high  = $rise_static + 0.01
      let step_high = $rise_static + 0.01
      let step_low  = $fall_static - 0.01
      if $far = 1
        let set_low  = min(0, set_low)
        let set_high = max(top, $rise_static + 0.03)
      end
      alter @vinp[pwl] = [ 0 0 20u $&set_low 150u $&set_low 151u $&step_high 200u $&step_high 201u $&set_high 250u $&set_high 251u $&step_low 300u $&step_low ]
      * A step above 50 ns reads the decision early, by up to 12 % at a
      * 0.5 us step, so the steps are held to 50 ns.
      tran 0.05u 300u 0 50n

      let found_before = 1e9
      let found_cross  = 1e9
      meas tran found_before find v(out) at=150u
      meas tran found_cross  when v(out)=$&half rise=1 from=150u to=200u
      let rise_steady = found_before
      let rise_delay  = found_cross - 150.5u
      let found_before = 1e9
      let found_cross  = 1e9
      meas tran found_before find v(out) at=250u
      meas tran found_cross  when v(out)=$&half fall=1 from=250u to=300u
      let fall_steady = found_before
      let fall_delay  = found_cross - 250.5u
    end
    echo "delay cm=$cm start=$start edge=rise before=$&rise_steady value=$&rise_delay vdd=$&supply"
    echo "delay cm=$cm start=$start edge=fall before=$&fall_steady value=$&fall_delay vdd=$&supply"
  end
end
.endc

.end
