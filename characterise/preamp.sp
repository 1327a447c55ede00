KISTRA preamp characterisation run
* ---------------------------------------------------------------------------
* preamp.sp: differential gain and load drains at three common modes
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

* inn holds the common mode and inp sits 2 mV above it until 150 us, then
* 2 mV below. The gain is the change of outp less outn over the 4 mV step,
* read at the end of each state. The load drains and the tail are read at
* the end of the first state.
.control
set num_threads=1
save v(xcore.outp) v(xcore.outn) v(xcore.xpreamp.drain_p) v(xcore.xpreamp.drain_n) v(xcore.xpreamp.tail)
let top = supply - 0.55
let mid = top/2
foreach cm 0 $&mid $&top
  let above = $cm + 0.002
  let below = $cm - 0.002
  alter @vinn[pwl] = [ 0 0 20u $cm ]
  alter @vinp[pwl] = [ 0 0 20u $&above 150u $&above 151u $&below 300u $&below ]
  tran 0.2u 302u 0 1u
  * A measure that finds nothing keeps its last value, so each starts from a
  * mark that fails the drain row.
  let outp_a    = 1e9
  let outn_a    = 1e9
  let outp_b    = 1e9
  let outn_b    = 1e9
  let drain_p_v = 1e9
  let drain_n_v = 1e9
  let tail_v    = 1e9
  meas tran outp_a    find v(xcore.outp)            at=150u
  meas tran outn_a    find v(xcore.outn)            at=150u
  meas tran outp_b    find v(xcore.outp)            at=300u
  meas tran outn_b    find v(xcore.outn)            at=300u
  meas tran drain_p_v find v(xcore.xpreamp.drain_p) at=150u
  meas tran drain_n_v find v(xcore.xpreamp.drain_n) at=150u
  meas tran tail_v    find v(xcore.xpreamp.tail)    at=150u
  let gain = ((outp_a - outn_a) - (outp_b - outn_b))/(above - below)
  echo "cm $cm V  drain_p $&drain_p_v V  drain_n $&drain_n_v V  tail $&tail_v V"
  echo "gain = $&gain"
  echo "drain_v = $&drain_p_v"
  echo "drain_v = $&drain_n_v"
end
.endc

.end
