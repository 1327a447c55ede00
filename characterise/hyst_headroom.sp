KISTRA hysteresis stage headroom run
* ---------------------------------------------------------------------------
* hyst_headroom.sp: hp and hn of the hysteresis stage, both states
* ---------------------------------------------------------------------------

.include $ROOT/spice/kistra_core.spice
.csparam supply = {vdd}

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------

vdd     vdd     0  pwl(0 0 20u {vdd})
vload   vload   0  pwl(0 0 20u {vdd})

vinp    sp      0  pwl(0 0 20u 0.17 150u 0.17 151u 0.23)
vinn    sn      0  pwl(0 0 20u 0.20)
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

* The inputs sit 30 mV apart about 0.2 V, low until 150 us and high after.
* Each node is read at the end of each state. The lower of hp and hn is the
* drain of the mirror output that carries the current, so the lowest of the
* four readings is the room left to that mirror.
.control
set num_threads=1
save v(out) v(xcore.hp) v(xcore.hn)
tran 0.2u 300u 0 1u
let lowest = {supply}
foreach at 140u 290u
  meas tran hp_v  find v(xcore.hp) at=$at
  meas tran hn_v  find v(xcore.hn) at=$at
  meas tran out_v find v(out)      at=$at
  echo "state at=$at hp=$&hp_v hn=$&hn_v out=$&out_v vdd=$&supply"
  if hp_v < lowest
    let lowest = hp_v
  end
  if hn_v < lowest
    let lowest = hn_v
  end
end
echo "diode_node_v = $&lowest"
.endc

.end
