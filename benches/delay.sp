KISTRA delay bench
* ---------------------------------------------------------------------------
* delay.sp: propagation delay 10 mV beyond each trip point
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

* At each common mode a first run finds the two trip points with 0.5 mV/us
* ramps. A second run then steps inp from 30 mV below the falling trip point
* to 10 mV above the rising one at 150 us, and to 10 mV below the falling one
* at 200 us, each with a 1 us edge; the delay runs from the edge midpoint to
* out crossing VDD/2.
.control
set num_threads=1
save v(out) v(sp)
let half = supply/2
let top  = supply - 0.55
let mid  = top/2
foreach cm 0 $&mid $&top
  let below = $cm - 0.04
  let above = $cm + 0.04
  alter @vinn[pwl] = [ 0 0 20u $cm ]
  alter @vinp[pwl] = [ 0 0 20u $&below 100u $&below 260u $&above 280u $&above 440u $&below 460u $&below ]
  tran 0.2u 460u 0 1u
  meas tran rise_trip find v(sp) when v(out)=$&half rise=1 from=100u to=280u
  meas tran fall_trip find v(sp) when v(out)=$&half fall=1 from=280u to=460u

  let set_low   = fall_trip - 0.03
  let step_high = rise_trip + 0.01
  let step_low  = fall_trip - 0.01
  alter @vinp[pwl] = [ 0 0 20u $&set_low 150u $&set_low 151u $&step_high 200u $&step_high 201u $&step_low 250u $&step_low ]
  tran 0.1u 250u 0 0.5u

  let rise_before = 1e9
  let fall_before = 1e9
  let rise_out    = 1e9
  let fall_out    = 1e9
  meas tran rise_before find v(out) at=150u
  meas tran fall_before find v(out) at=200u
  meas tran rise_out    when v(out)=$&half rise=1 from=150u to=200u
  meas tran fall_out    when v(out)=$&half fall=1 from=200u to=250u
  let rise_delay = rise_out - 150.5u
  let fall_delay = fall_out - 200.5u
  echo "delay cm=$cm edge=rise before=$&rise_before value=$&rise_delay vdd=$&supply"
  echo "delay cm=$cm edge=fall before=$&fall_before value=$&fall_delay vdd=$&supply"
end
.endc

.end
