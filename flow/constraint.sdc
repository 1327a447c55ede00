# ---------------------------------------------------------------------------
# constraint.sdc: virtual clock and port timing of the decoder
# ---------------------------------------------------------------------------

current_design kistra_decoder

# Give the decoder the middle 20 ns of a 100 ns host cycle, since the host
# rewrites the code only between decisions of microseconds and the ladder then
# settles for microseconds. Zero minimum delays let the code change at the edge.
# The select lines drive the ladder's switches and no register, so nothing asks
# a hold time of them, and the hold slack is only the shortest path less its
# derate, which cannot fall below zero.
set period       100
set input_delay  40
set output_delay 40
set switch_gate  0.010

# ---------------------------------------------------------------------------
# Clock and ports
# ---------------------------------------------------------------------------

create_clock -name code_clock -period $period

set_input_delay  -clock code_clock -max $input_delay  [all_inputs]
set_input_delay  -clock code_clock -min 0             [all_inputs]
set_output_delay -clock code_clock -max $output_delay [all_outputs]
set_output_delay -clock code_clock -min 0             [all_outputs]

# one ladder switch gate, 2/0.5 um
set_load $switch_gate [all_outputs]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
