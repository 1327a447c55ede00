KISTRA DTMOS device run
* ---------------------------------------------------------------------------
* dtmos.sp: channel and junction current of one pair half
* ---------------------------------------------------------------------------

* One half of the input pair, pfet_01v8 40/0.15, with gate and well at 0 V
* and drain at 0 V, so that the drain junction carries no current. The source
* is swept up; each figure is read where the channel carries the half tail.

vsource  s   0  0
vdrain   dm  0  0
vwell    wm  0  0
xhalf    dm  0  s  wm  sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=1
+        ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
set num_threads=1
dc vsource 0 0.7 0.002
let channel  = i(vdrain)
let junction = i(vwell)
foreach half 65n 100n 131n
  meas dc vsg       find v(s)     when channel=$half
  meas dc well_a    find junction when channel=$half
  let junction_na = well_a*1e9
  let ratio       = well_a/$half
  echo "half $half vsg $&vsg V junction $&junction_na nA ratio $&ratio"
end
meas dc vsg_100n  find v(s)     when channel=100n
meas dc well_100n find junction when channel=100n
let junction_na = well_100n*1e9
echo "vsg_v = $&vsg_100n"
echo "junction_na = $&junction_na"
.endc

.end
