KISTRA powerup bench
* ---------------------------------------------------------------------------
* powerup.sp: out below the tap through power-up and wake
* ---------------------------------------------------------------------------

.include $ROOT/spice/kistra_core.spice
.include $ROOT/spice/kistra.spice
.csparam supply = {vdd}

* ---------------------------------------------------------------------------
* Supplies, code, enable and signal
* ---------------------------------------------------------------------------

vdd     vdd     0  pwl(0 0 10u {vdd})
vload   vload   0  pwl(0 0 10u {vdd})

* code 8 (1000)
vcode3  c3      0  pwl(0 0 10u {vdd})
vcode2  c2      0  0
vcode1  c1      0  0
vcode0  c0      0  0
rcode3  c3      code[3]  1k
rcode2  c2      code[2]  1k
rcode1  c1      code[1]  1k
rcode0  c0      code[0]  1k

ven     enable  0  pwl(0 0 10u {vdd})
ren     enable  en  1k

* 0.05 V, far below the code 8 tap
vsig    sig     0  pwl(0 0 1u 0.05)
rsig    sig     vin  100k

* ---------------------------------------------------------------------------
* Device under test and its load
* ---------------------------------------------------------------------------

xdut   vdd 0 vin code[3] code[2] code[1] code[0] en out ready  kistra
xload  out 0 0 vload vload outb                       sky130_fd_sc_hd__inv_1
xready ready 0 0 vload vload readyb                 sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Runs: 10 us ramp, 1 ms ramp, en rising
* ---------------------------------------------------------------------------

* Each window opens as the supply passes 0.4 V, or at en's edge, and runs to
* the end of the run, well after ready has risen, so it covers the first
* decision. out is taken as a share of the supply at each moment. An event
* whose ready never rises never ends its first decision, so it fails at 100 %.
.control
set num_threads=1
save v(vdd) v(en) v(out) v(ready)
let half = supply/2

* 10 us ramp, en tied to the supply
tran 0.1u 150u 0 0.2u
let share   = 100*v(out)/(v(vdd) + 1m)
let t_open  = 1
let t_ready = 1
let peak    = 100
meas tran t_open  when v(vdd)=0.4    rise=1
meas tran t_ready when v(ready)=half rise=1
meas tran peak    max share from=$&t_open to=150u
let fast_pct = peak
if t_ready gt 140u
  let fast_pct = 100
end
set fast = "$&fast_pct"
set fast_ready = "$&t_ready"

* 1 ms ramp, en tied to the supply
alter @vdd[pwl]    = [ 0 0 1m $&supply ]
alter @vload[pwl]  = [ 0 0 1m $&supply ]
alter @vcode3[pwl] = [ 0 0 1m $&supply ]
alter @ven[pwl]    = [ 0 0 1m $&supply ]
tran 1u 1.2m 0 1u
let share   = 100*v(out)/(v(vdd) + 1m)
let t_open  = 1
let t_ready = 1
let peak    = 100
meas tran t_open  when v(vdd)=0.4    rise=1
meas tran t_ready when v(ready)=half rise=1
meas tran peak    max share from=$&t_open to=1.2m
let slow_pct = peak
if t_ready gt 1.19m
  let slow_pct = 100
end
set slow = "$&slow_pct"
set slow_ready = "$&t_ready"

* en rising at 50 us, supply up from 20 us
alter @vdd[pwl]    = [ 0 0 20u $&supply ]
alter @vload[pwl]  = [ 0 0 20u $&supply ]
alter @vcode3[pwl] = [ 0 0 20u $&supply ]
alter @ven[pwl]    = [ 0 0 50u 0 51u $&supply ]
tran 0.1u 150u 0 0.2u
let share   = 100*v(out)/(v(vdd) + 1m)
let t_ready = 1
let peak    = 100
meas tran t_ready when v(ready)=half rise=1
meas tran peak    max share from=50u to=150u
let enable_pct = peak
if t_ready gt 140u
  let enable_pct = 100
end

let fast_ramp_pct = $fast
let slow_ramp_pct = $slow
let out_peak_pct  = fast_ramp_pct
if slow_ramp_pct gt out_peak_pct
  let out_peak_pct = slow_ramp_pct
end
if enable_pct gt out_peak_pct
  let out_peak_pct = enable_pct
end
echo "ready fast ramp $fast_ready s, slow ramp $slow_ready s, en $&t_ready s"
echo "fast_ramp_pct = $&fast_ramp_pct"
echo "slow_ramp_pct = $&slow_ramp_pct"
echo "enable_pct = $&enable_pct"
echo "out_peak_pct = $&out_peak_pct"
.endc

.end
