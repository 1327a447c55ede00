KISTRA decide bench
* ---------------------------------------------------------------------------
* decide.sp: decisions 30 mV beyond the tap, codes 0, 8, 15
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

* Each code is a run of its own with four 50 us steps: 60 mV below the tap,
* 30 mV above, 60 mV above, 30 mV below. The first and third set the state
* that the second and fourth must change, so a decision never made is an error.
.control
set num_threads=1
save v(out) v(sig) v(xdut.sel[15]) i(vdd)
foreach code 0 8 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  let v3 = b3*supply
  let v2 = b2*supply
  let v1 = b1*supply
  let v0 = b0*supply
  alter @vcode3[pwl] = [ 0 0 20u $&v3 ]
  alter @vcode2[pwl] = [ 0 0 20u $&v2 ]
  alter @vcode1[pwl] = [ 0 0 20u $&v1 ]
  alter @vcode0[pwl] = [ 0 0 20u $&v0 ]

  let tap       = supply*($code + 1)/48
  let far_low   = tap - 0.06
  let near_high = tap + 0.03
  let far_high  = tap + 0.06
  let near_low  = tap - 0.03
  alter @vsig[pwl] = [ 0 0 20u $&far_low 150u $&far_low 151u $&near_high 200u $&near_high 201u $&far_high 250u $&far_high 251u $&near_low 300u $&near_low ]
  tran 0.2u 302u 0 1u

  * A measure that finds nothing keeps its last value, so each output starts
  * from an undecided mark, which counts as an error.
  let out_set_low  = supply/2
  let out_high     = supply/2
  let out_set_high = supply/2
  let out_low      = supply/2
  meas tran out_set_low   find v(out) at=150u
  meas tran out_high      find v(out) at=200u
  meas tran out_set_high  find v(out) at=250u
  meas tran out_low       find v(out) at=300u
  meas tran sel15         find v(xdut.sel[15]) at=150u
  meas tran idd_a         avg  i(vdd) from=120u to=150u
  let idd_ua = -idd_a*1e6
  echo "decision code=$code step=set expect=0 out=$&out_set_low vdd=$&supply"
  echo "decision code=$code step=decide expect=1 out=$&out_high vdd=$&supply"
  echo "decision code=$code step=set expect=1 out=$&out_set_high vdd=$&supply"
  echo "decision code=$code step=decide expect=0 out=$&out_low vdd=$&supply"
  echo "code $code sel15 $&sel15 V idd $&idd_ua uA"
  if $code = 15
    echo "sel15_v = $&sel15"
    echo "idd_ua = $&idd_ua"
  end
end
.endc

.end
