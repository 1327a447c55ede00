KISTRA wake bench
* ---------------------------------------------------------------------------
* wake.sp: en rising to the first decision, code 8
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

* en rises at 50 us, its midpoint at 50.5 us, and again after 1.5 us low
* from 150 us, which catches a reference left half started
ven     enable  0  pwl(0 0 50u 0 51u {vdd} 150u {vdd} 151u 0 152.5u 0 153.5u {vdd})
ren     enable  en  1k

* 30 mV above the code 8 tap
vsig    sig     0  {vdd*9/48 + 0.03}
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
save v(out) v(ready) v(en)
tran 0.1u 300u 0 0.2u

* Each figure starts from a failing mark, since a failed measure keeps its old value.
let half       = supply/2
let high       = 0.8*supply
let t_en       = 1
let t_out      = 2
let t_ready    = 2
let t_fall     = 3
let t_en2      = 3
let t_out2     = 4
let t_ready2   = 4
let out_after  = 0
let out_after2 = 0
meas tran t_en      when v(en)=half    rise=1
meas tran t_out     when v(out)=half   rise=1 from=20u
meas tran t_ready   when v(ready)=half rise=1 from=20u
meas tran t_fall    when v(en)=half    fall=1
meas tran out_after min v(out) from=$&t_ready to=$&t_fall
meas tran t_en2     when v(en)=half    rise=2
meas tran t_out2    when v(out)=half   rise=1 from=$&t_en2
meas tran t_ready2  when v(ready)=half rise=1 from=$&t_en2
meas tran out_after2 min v(out) from=$&t_ready2 to=300u

let first_us  = 1e6*(t_out - t_en)
let second_us = 1e6*(t_out2 - t_en2)
let wake_us   = first_us
if second_us gt wake_us
  let wake_us = second_us
end
let ready_us  = 1e6*(t_ready - t_en)
let ready2_us = 1e6*(t_ready2 - t_en2)

* out must already be a logic high, above 80 % of the supply, when ready
* crosses half the supply, and stay so until en falls, after both wakes.
let ready_error = 1
if t_ready2 lt 1
  if out_after gt high
    if out_after2 gt high
      let ready_error = 0
    end
  end
end
echo "wake first $&first_us us, after 1.5 us low $&second_us us"
echo "ready first $&ready_us us, after 1.5 us low $&ready2_us us"
echo "wake_us = $&wake_us"
echo "ready_us = $&ready_us"
echo "ready_error = $&ready_error"
.endc

.end
