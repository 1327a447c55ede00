KISTRA hysteresis stage headroom run
* ---------------------------------------------------------------------------
* hyst_headroom.sp: fold and latch nodes of the hysteresis stage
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

xbias  vdd 0 vbp vbn             kistra_bias
xcore  vdd 0 vbp inp inn 0 out   kistra_core
xload  out 0 0 vload vload outb  sky130_fd_sc_hd__inv_1
cwire_vbp  vbp  0  20f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

* The inputs sit 30 mV apart about 0.2 V, low until 150 us and high after.
* Each node is read at the end of each state. The fold nodes are the drains
* of the nfet_01v8_lvt copies, so the lower one is the room left to them. The
* latch node that conducts is the drain of the pfet_01v8_lvt copies, so VDD
* less the higher one is the room left to those.
.control
set num_threads=1
save v(out) v(xcore.hp) v(xcore.hn) v(xcore.xhyst.fold_p) v(xcore.xhyst.fold_n)
tran 0.2u 300u 0 1u
let copy_room   = {supply}
let source_room = {supply}
foreach at 140u 290u
  * A measure that finds nothing keeps its last value, so each starts from a
  * mark that fails both rows.
  let hp_v     = 1e9
  let hn_v     = 1e9
  let fold_p_v = -1e9
  let fold_n_v = -1e9
  let out_v    = 1e9
  meas tran hp_v     find v(xcore.hp)          at=$at
  meas tran hn_v     find v(xcore.hn)          at=$at
  meas tran fold_p_v find v(xcore.xhyst.fold_p) at=$at
  meas tran fold_n_v find v(xcore.xhyst.fold_n) at=$at
  meas tran out_v    find v(out)               at=$at
  echo "state at=$at fold_p=$&fold_p_v fold_n=$&fold_n_v hp=$&hp_v hn=$&hn_v out=$&out_v vdd=$&supply"
  let copy_room   = min(copy_room, min(fold_p_v, fold_n_v))
  let source_room = min(source_room, supply - max(hp_v, hn_v))
end
echo "copy_room_v = $&copy_room"
echo "source_room_v = $&source_room"
.endc

.end
