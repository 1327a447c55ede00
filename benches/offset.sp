KISTRA offset bench
* ---------------------------------------------------------------------------
* offset.sp: trip points of one mismatch sample at mid range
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

* inn holds the middle of the input range; inp ramps at 0.25 mV/us from
* 40 mV below to 40 mV above and back.
.control
set num_threads=1
save v(out) v(sp)
let half = supply/2
let cm    = (supply - 0.55)/2
let below = cm - 0.04
let above = cm + 0.04
alter @vinn[pwl] = [ 0 0 20u $&cm ]
alter @vinp[pwl] = [ 0 0 20u $&below 100u $&below 420u $&above 440u $&above 760u $&below 780u $&below ]
tran 0.2u 780u 0 1u

let rise_before = 1e9
let fall_before = 1e9
let rise_trip   = 1e9
let fall_trip   = 1e9
meas tran rise_before find v(out) at=100u
meas tran fall_before find v(out) at=440u
meas tran rise_trip   find v(sp) when v(out)=$&half rise=1 from=100u to=440u
meas tran fall_trip   find v(sp) when v(out)=$&half fall=1 from=440u to=780u
echo "trip cm=$&cm edge=rise before=$&rise_before value=$&rise_trip vdd=$&supply"
echo "trip cm=$&cm edge=fall before=$&fall_before value=$&fall_trip vdd=$&supply"
.endc

.end
