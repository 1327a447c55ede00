KISTRA model whole IP runs
* ---------------------------------------------------------------------------
* ip.sp: whole-IP trip points at codes 0, 8 and 15, and bounds
* ---------------------------------------------------------------------------

.include @header@
.include @cells@
.include @load@
.include @root@/spice/kistra.spice
.csparam supply = {vdd}

* ---------------------------------------------------------------------------
* Supplies, code and signal
* ---------------------------------------------------------------------------

vdd     vdd     0  pwl(0 0 20u {vdd})
vload   vload   0  pwl(0 0 20u {vdd})

vcode3  c3      0  pwl(0 0 20u 0)
vcode2  c2      0  pwl(0 0 20u 0)
vcode1  c1      0  pwl(0 0 20u 0)
vcode0  c0      0  pwl(0 0 20u 0)
rcode3  c3      code[3]  1k
rcode2  c2      code[2]  1k
rcode1  c1      code[1]  1k
rcode0  c0      code[0]  1k

ven     enable  0  pwl(0 0 20u {vdd})
ren     enable  en  1k

vsig    sig     0  pwl(0 0 1u 0)
rsig    sig     vin  100k

* ---------------------------------------------------------------------------
* Device under test and its load
* ---------------------------------------------------------------------------

xdut   vdd 0 vin code[3] code[2] code[1] code[0] en out ready  kistra
xload  out 0 0 vload vload outb                       sky130_fd_sc_hd__inv_1
xready ready 0 0 vload vload readyb                 sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

* A first run finds ready's rise after the supply and en ramp, and every
* later run holds the signal still until ready has risen and 20 us more.
*
* Codes 0, 8 and 15 are searched as the transfer bench searches every code.
* Each code is a run of its own, in which the signal finds each trip point in
* three passes of falling rate. The coarse pass ramps 60 mV either side of the
* tap. Each later approach drives the signal 20 mV past the other trip point of
* the pass before, steps to a start inside the band, holds, and ramps through
* its own trip point. The medium pass starts at the other coarse trip point.
* The final pass starts inside the medium trip point by 0.3 mV plus half the
* coarse to medium shift, which exceeds the lag left at the medium rate, and
* is repeated from a fresh reset at half the rate. ready must stay high from
* the first approach to the end of every pass.
*
* Two runs then decide at the bounds of the model's input: code 15 with the
* signal stepped from 60 mV below the tap to VDD + VIN_ABOVE_VDD_V, and code 0
* with it stepped from 60 mV above the tap to VIN_MINIMUM_V.
.control
set num_threads=1
save v(out) v(sig) v(ready)

* rates in V/s
let coarse_rate = 500
let medium_rate = 40
let final_rate  = 5

let settle       = 100u
let hold         = 20u
let edge         = 1u
let window       = 0.06
let reset_depth  = 0.02
let overshoot    = 0.2m
let least_margin = 0.3m

* A 3 us step moves the final ramp by 15 uV, far below the 0.2 mV proof.
let coarse_step = 1u
let fine_step   = 3u

let half = supply/2

* wake and bounds
let wake_run    = 1200u
let bound_hold  = 40u
let above_vdd   = @vin_above_vdd@
let vin_minimum = @vin_minimum@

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
let ready_low     = 1e9
let found_ready   = 1e9
let set_level     = 0
let bound_level   = 0
let t_step        = 0
let t_bound       = 0
let t_read        = 0

let code          = 0
let tap           = 0

* wake
tran 0.2u $&wake_run 0 1u
let t_ready = 1e9
meas tran t_ready when v(ready)=$&half rise=1
if t_ready lt 1
  let settle = max(settle, t_ready + hold)
end
echo "wake ready_at=$&t_ready settle=$&settle vdd=$&supply"

foreach selected 0 8 15
  let code = $selected
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let v3 = b3*supply
  let v2 = b2*supply
  let v1 = b1*supply
  let v0 = b0*supply
  alter @vcode3[pwl] = [ 0 0 20u $&v3 ]
  alter @vcode2[pwl] = [ 0 0 20u $&v2 ]
  alter @vcode1[pwl] = [ 0 0 20u $&v1 ]
  alter @vcode0[pwl] = [ 0 0 20u $&v0 ]
  let tap = supply*(code + 1)/48
  let previous_rise = tap + window
  let previous_fall = tap - window
  let before        = vector(4)*0 + 1e9
  let trip          = vector(4)*0 + 1e9
  let ready_low     = 1e9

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
    alter @vsig[pwl] = [ $points ]
    tran 0.2u $&t 0 $&step
    let found_ready = -1e9
    meas tran found_ready min v(ready) from=$&settle to=$&t
    let ready_low = min(ready_low, found_ready)

    * trip point of each approach
    foreach approach $approaches
      let direction = 1 - 2*($approach % 2)
      let t_ramp = ramp_from[$approach]
      let t      = ramp_to[$approach]
      let found_before = 1e9
      let found_trip   = 1e9
      meas tran found_before find v(out) at=$&t_ramp
      if direction > 0
        meas tran found_trip find v(sig) when v(out)=$&half rise=1 from=$&t_ramp to=$&t
      else
        meas tran found_trip find v(sig) when v(out)=$&half fall=1 from=$&t_ramp to=$&t
      end
      let before[$approach] = found_before
      let trip[$approach]   = found_trip
      echo "search code=$&code pass=$pass approach=$approach before=$&found_before value=$&found_trip"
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
  echo "trip code=$&code edge=rise before=$&rise_before value=$&rise_trip before_half=$&rise_before_half value_half=$&rise_trip_half ideal=$&tap ready=$&ready_low vdd=$&supply"
  echo "trip code=$&code edge=fall before=$&fall_before value=$&fall_trip before_half=$&fall_before_half value_half=$&fall_trip_half ideal=$&tap ready=$&ready_low vdd=$&supply"
end

* bounds, code 15 rising to the top and code 0 falling to the bottom
foreach selected 15 0
  let code = $selected
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let v3 = b3*supply
  let v2 = b2*supply
  let v1 = b1*supply
  let v0 = b0*supply
  alter @vcode3[pwl] = [ 0 0 20u $&v3 ]
  alter @vcode2[pwl] = [ 0 0 20u $&v2 ]
  alter @vcode1[pwl] = [ 0 0 20u $&v1 ]
  alter @vcode0[pwl] = [ 0 0 20u $&v0 ]
  let tap = supply*(code + 1)/48
  if code > 0
    set edge_name = rise
    let set_level   = tap - window
    let bound_level = supply + above_vdd
  else
    set edge_name = fall
    let set_level   = tap + window
    let bound_level = vin_minimum
  end
  let t_step  = settle
  let t_bound = t_step + edge
  let t_read  = t_bound + bound_hold
  let t       = t_read + edge
  alter @vsig[pwl] = [ 0 0 20u $&set_level $&t_step $&set_level $&t_bound $&bound_level $&t $&bound_level ]
  tran 0.2u $&t 0 1u
  let found_before = 1e9
  let found_out    = 1e9
  let found_ready  = -1e9
  meas tran found_before find v(out) at=$&t_step
  meas tran found_out    find v(out) at=$&t_read
  meas tran found_ready  min v(ready) from=$&t_step to=$&t_read
  echo "bound code=$&code edge=$edge_name before=$&found_before out=$&found_out value=$&bound_level ready=$&found_ready vdd=$&supply"
end
.endc

.end
