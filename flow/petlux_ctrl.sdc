# Petlux window counter constraints

set clk_period 20.0
set pulse_period 1.58
set pulse_high 1.05
set crossing_bound 1.5
set release_bound 1.2

# clocks
create_clock -name clk -period $clk_period [get_ports clk]

# The pulse clock is the front end at its fastest (1 mA, ff, 1.98 V, 0 C) with 15% room. The
# bright_* rows of signoff/petlux.toml hold the least period, high and low time of the drawn
# macro at 1.15 times these figures or more (1.94, 1.30 and 0.64 ns when they were set). The
# counter's flops take pulse through an inverter, because a flop needs about 0.46 ns low at
# the slow corner and only 0.33 ns high.
create_clock -name pulse -period $pulse_period -waveform [list 0 $pulse_high] [get_ports pulse]

# Bit 1 of the count, the XOR of two Johnson bits, rises on every fourth falling edge of pulse
# and clocks the upper count.
create_generated_clock -name upper -source [get_ports pulse] -edges {2 6 10} \
  [get_pins upper_clock_gate/X]

# The gate enables of the clk domain come from the phase counter a whole cycle ahead. The latch
# checks of the kit's gating cells cover them, and these margins apply to any gate that synthesis
# might infer.
set_clock_gating_check -setup 0.2 -hold 0.1 [get_clocks clk]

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

# Count crossing, pulse side to clk
# Every bit must reach its first synchroniser flop within 1.5 ns of its own clock edge, so the
# bits of the Johnson code and of the upper count each spread by less than one pulse period.
# Upper changes about 1.8 ns after the prescaler at the slow corner, and the count rebuild
# takes it up to three pulses late (4.74 ns), so the bound leaves it about 1.4 ns. It starts at
# the registers rather than at the clocks, because OpenSTA drops the pulse width checks of a
# clock that an exception starts from. Hold is not checked.
set pulse_registers [all_registers -clock {pulse upper}]
set_max_delay -ignore_clock_latency -from $pulse_registers -to [get_clocks clk] $crossing_bound
set_false_path -hold -from $pulse_registers -to [get_clocks clk]

# Prescaler to upper count
# Whether upper steps depends on johnson[2], which changes three pulse edges before each upper
# edge and one after it. Setup gets those three pulse periods, and the hold check against the
# upper edge that the same pulse edge makes is false.
set_max_delay -through [get_nets {johnson[2]}] -to [all_registers -clock upper] \
  [expr {3 * $pulse_period}]
set_false_path -hold -through [get_nets {johnson[2]}] -to [all_registers -clock upper]

# PD
# pd clears both domains asynchronously. It reaches the clk domain through the reset
# synchroniser, and every pulse-side register within 1.2 ns, less than one pulse period. Only
# one pulse edge can then fall while the pulse side leaves reset, and at that edge only
# johnson[0] changes. pd also closes the clk gate in front of the clk domain, whose latch may
# take it a cycle late, which the reset synchroniser absorbs. The input delay only gives the
# port a clock, and the bounds replace every recovery and gate check it would bring.
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay -ignore_clock_latency -from [get_ports pd] 5.0
set_max_delay -ignore_clock_latency -from [get_ports pd] -to $pulse_registers $release_bound
set_false_path -hold -from [get_ports pd]
