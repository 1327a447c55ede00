* ---------------------------------------------------------------------------
* kistra.spice: threshold comparator IP, top level
* ---------------------------------------------------------------------------

.subckt kistra vdd vss vin code[3] code[2] code[1] code[0] en out ready

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

* The reference and the core run from vdda, which the enable switch in
* kistra_ready cuts while en is low; the decoder and the string stay on vdd.
xready    vdd vss en vbn vbp vdda hold out ready              kistra_ready
xbias     vdda vss vbp vbn                                    kistra_bias
xdecoder  vdd vss code[3] code[2] code[1] code[0]
+         sel[15] sel[14] sel[13] sel[12] sel[11] sel[10] sel[9] sel[8]
+         sel[7]  sel[6]  sel[5]  sel[4]  sel[3]  sel[2]  sel[1] sel[0]   kistra_decoder
xladder   vdd vss en
+         sel[15] sel[14] sel[13] sel[12] sel[11] sel[10] sel[9] sel[8]
+         sel[7]  sel[6]  sel[5]  sel[4]  sel[3]  sel[2]  sel[1] sel[0]
+         vref                                                kistra_ladder
xcore     vdda vss vbp vin vref hold out                      kistra_core

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------

* vbp runs from the reference to the core and vref from the ladder to the pair
cwire_vbp   vbp   vss  20f
cwire_vbn   vbn   vss  10f
cwire_vref  vref  vss  15f
cwire_vin   vin   vss  10f
cwire_vdda  vdda  vss  30f
cwire_hold  hold  vss  10f
cwire_ready ready vss  5f

.ends kistra
