KISTRA standby bench
* ---------------------------------------------------------------------------
* standby.sp: whole-IP supply current with en low
* ---------------------------------------------------------------------------

.include $ROOT/spice/kistra_core.spice
.include $ROOT/spice/kistra.spice
.csparam supply = {vdd}

* ---------------------------------------------------------------------------
* Supplies, code, enable and signal
* ---------------------------------------------------------------------------

vdd     vdd     0  pwl(0 0 20u {vdd})
vload   vload   0  pwl(0 0 20u {vdd})

* code 8 (1000)
vcode3  c3      0  pwl(0 0 20u {vdd})
vcode2  c2      0  0
vcode1  c1      0  0
vcode0  c0      0  0
rcode3  c3      code[3]  1k
rcode2  c2      code[2]  1k
rcode1  c1      code[1]  1k
rcode0  c0      code[0]  1k

ven     enable  0  0
ren     enable  en  1k

vsig    sig     0  pwl(0 0 1u 0.05)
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

* The supply ramp leaves vdda and the string's taps charged, so the current
* is taken from 200 to 300 us, once they have settled.
.control
set num_threads=1
save i(vdd) v(out) v(ready)
tran 0.5u 300u 0 1u
let idd_a     = -1
let out_end   = supply
let ready_end = supply
meas tran idd_a     avg  i(vdd)   from=200u to=300u
meas tran out_end   find v(out)   at=300u
meas tran ready_end find v(ready) at=300u
let idd_na = -idd_a*1e9
echo "state out $&out_end ready $&ready_end"
echo "idd_na = $&idd_na"
.endc

.end
