# ---------------------------------------------------------------------------
# kistra_decoder.tcl: map the decoder onto sky130_fd_sc_hd cells
# ---------------------------------------------------------------------------

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/decoder

yosys read_liberty -lib $liberty
yosys read_slang rtl/kistra_decoder.sv
yosys hierarchy -check -top kistra_decoder

yosys synth -flatten -top kistra_decoder
yosys abc -liberty $liberty
yosys opt_clean -purge

yosys rename -enumerate -pattern cell% t:*
yosys rename -enumerate -pattern net% w:*
yosys stat -liberty $liberty
yosys check -assert

yosys write_verilog -noattr build/decoder/kistra_decoder.v
yosys write_json build/decoder/kistra_decoder.json
