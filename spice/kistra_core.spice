* ---------------------------------------------------------------------------
* kistra_core.spice: preamp, hysteresis stage and output stage
* ---------------------------------------------------------------------------

.subckt kistra_core vdd vss vbp inp inn hold out

xpreamp  vdd vss vbp inp inn outp outn        kistra_preamp
xhyst    vdd vss vbp outp outn hold hp hn     kistra_hyst
xoutbuf  vdd vss hp hn out                    kistra_outbuf

.ends kistra_core
