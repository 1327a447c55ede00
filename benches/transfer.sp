KISTRA transfer bench
* ---------------------------------------------------------------------------
* transfer.sp: trip points of all sixteen codes
* ---------------------------------------------------------------------------

.include $ROOT/spice/kistra_core.spice
.include $ROOT/spice/kistra.spice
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

vsig    sig     0  pwl(0 0 1u 0)
rsig    sig     vin  100k

* ---------------------------------------------------------------------------
* Device under test and its load
* ---------------------------------------------------------------------------

xdut   vdd 0 vin code[3] code[2] code[1] code[0] out  kistra
xload  out 0 0 vload vload outb                       sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

* Each code is a run of its own: 60 mV below the tap until 150 us, a ramp of
* 0.5 mV/us to 60 mV above it, then the same ramp back down.
.control
set num_threads=1
let half = supply/2
save v(out) v(sig)
let code = 0
while code < 16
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

  let tap   = supply*(code + 1)/48
  let below = tap - 0.06
  let above = tap + 0.06
  alter @vsig[pwl] = [ 0 0 20u $&below 150u $&below 390u $&above 420u $&above 660u $&below 680u $&below ]
  tran 0.2u 680u 0 1u

  let rise_before = 1e9
  let fall_before = 1e9
  let rise_trip   = 1e9
  let fall_trip   = 1e9
  meas tran rise_before find v(out) at=150u
  meas tran fall_before find v(out) at=420u
  meas tran rise_trip   find v(sig) when v(out)=$&half rise=1 from=150u to=420u
  meas tran fall_trip   find v(sig) when v(out)=$&half fall=1 from=420u to=680u
  echo "trip code=$&code edge=rise before=$&rise_before value=$&rise_trip ideal=$&tap vdd=$&supply"
  echo "trip code=$&code edge=fall before=$&fall_before value=$&fall_trip ideal=$&tap vdd=$&supply"
  let code = code + 1
end
.endc

.end
