KISTRA supply bench
* ---------------------------------------------------------------------------
* supply.sp: whole-IP supply current at code 8
* ---------------------------------------------------------------------------

.include $ROOT/spice/kistra_core.spice
.include $ROOT/spice/kistra.spice
.csparam supply = {vdd}

* ---------------------------------------------------------------------------
* Supplies, code and signal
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

.control
set num_threads=1
let tap  = supply*9/48
let low  = tap - 0.1
let high = tap + 0.1

* Output low for 150 us, then high for 150 us; each idle current is the mean of the last 30 us.
alter @vsig[pwl] = [ 0 0 20u $&low 150u $&low 151u $&high 300u $&high ]
tran 0.2u 302u
meas tran idd_low_a  avg i(vdd) from=120u to=150u
meas tran idd_high_a avg i(vdd) from=270u to=300u
meas tran out_low    find v(out) at=150u
meas tran out_high   find v(out) at=300u
let idd_low_ua  = -idd_low_a*1e6
let idd_high_ua = -idd_high_a*1e6
let idd_ua = idd_low_ua
if idd_high_ua > idd_low_ua
  let idd_ua = idd_high_ua
end
echo "state low  out $&out_low  idd $&idd_low_ua uA"
echo "state high out $&out_high idd $&idd_high_ua uA"
echo "idd_ua = $&idd_ua"
.endc

.end
