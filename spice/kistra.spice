* ---------------------------------------------------------------------------
* kistra.spice: threshold comparator IP, top level
* ---------------------------------------------------------------------------

.subckt kistra vdd vss vin code[3] code[2] code[1] code[0] out

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

xbias     vdd vss vbp                                         kistra_bias
xdecoder  vdd vss code[3] code[2] code[1] code[0]
+         sel[15] sel[14] sel[13] sel[12] sel[11] sel[10] sel[9] sel[8]
+         sel[7]  sel[6]  sel[5]  sel[4]  sel[3]  sel[2]  sel[1] sel[0]   kistra_decoder
xladder   vdd vss
+         sel[15] sel[14] sel[13] sel[12] sel[11] sel[10] sel[9] sel[8]
+         sel[7]  sel[6]  sel[5]  sel[4]  sel[3]  sel[2]  sel[1] sel[0]
+         vref                                                kistra_ladder
xcore     vdd vss vbp vin vref out                            kistra_core

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------

* vbp runs from the reference to the core and vref from the ladder to the pair
cwire_vbp   vbp   vss  20f
cwire_vref  vref  vss  15f
cwire_vin   vin   vss  10f

.ends kistra
