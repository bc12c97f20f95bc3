# LECTRO control logic
current_design lectro_ctrl

# clocks
create_clock -name clk -period 400 [get_ports clk]
create_clock -name trim_we -period 100 [get_ports trim_we]

# The host writes trim codes with no relation to the oscillator, so the two clocks are timed
# apart. A new code reaches tf or ts a few nanoseconds after its strobe, and the switch drivers
# take it whenever it lands.
set_clock_groups -asynchronous -group clk -group trim_we

# derates and port loads
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_input_transition 0.5 [all_inputs]
set_load 0.05 [all_outputs]

# trim code valid from 60 ns before the strobe to 5 ns after it
set_input_delay -clock trim_we -max 40 [get_ports {trim[*] trim_range}]
set_input_delay -clock trim_we -min 5 [get_ports {trim[*] trim_range}]

# en, range and rst_n are asynchronous to both clocks and are not timed. When the range flops'
# set or clear lets go, each flop already holds its D, except the first stage after rst_n with
# range high, which the second stage resolves. The host does not write trim while rst_n rises.
set_false_path -from [get_ports {en range rst_n}]

# rng, tf and ts must settle within 20 ns of the clk edge that moves rng, while the newly
# charging capacitor is still near 0 V, so the output delay leaves 20 ns of the period.
set_output_delay -clock clk -max 380 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
