# Petlux window counter constraints

set clk_period 20.0
set pulse_period 25.0
set pulse_high 1.2

# clocks
create_clock -name clk -period $clk_period [get_ports clk]

# The pulse train clocks the 24-bit counter. Its period is the fastest rate at ff (27.6 MHz at
# 1 uA) with room, and its high time is the front end's reset pulse at ff.
create_clock -name pulse -period $pulse_period -waveform [list 0 $pulse_high] [get_ports pulse]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports
set_input_delay -clock clk -max 4.0 [get_ports {wsel[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {wsel[*]}]
set_output_delay -clock clk -max 4.0 [get_ports {count[*] ovf ready}]
set_output_delay -clock clk -min 0.0 [get_ports {count[*] ovf ready}]

# Gray crossing, pulse to clk
# The Gray count is the only path between the two clocks. It is bounded rather than cut: every
# bit reaches gray_meta within 5 ns of its own pulse edge, so the bits never skew by more than
# 5 ns, far less than a pulse period, and gray_meta sees at most one bit in flight. The bound
# starts at the registers rather than at the clock, because OpenSTA drops the pulse width
# checks of a clock that an exception starts from.
set_max_delay -ignore_clock_latency -from [all_registers -clock pulse] -to [get_clocks clk] 5.0
set_false_path -hold -from [all_registers -clock pulse] -to [get_clocks clk]

# PD
# pd clears both domains asynchronously. Its release reaches the pulse counter while the front
# end holds pulse low, and the clk domain through the reset synchroniser, so it needs a bound
# and no hold check. The input delay only gives the port a clock, and the bound replaces every
# recovery check it would bring.
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay -ignore_clock_latency -from [get_ports pd] 5.0
set_false_path -hold -from [get_ports pd]
