# Calibration controller, 20 MHz
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The input cells of the macro are a buf_2 on CLK and a buf_1 each on EN, STBY and the
# comparator's Q. Every output drives a DAC switch inverter or the mux select buffer and a pin
# buffer, about 10 fF with its wire, and FAULT is given the same load.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en stby cmp}]
set_load 0.010 [all_outputs]

# Comparator
# The StrongARM evaluates from the rising edge and its NOR latch holds Q until the next one, so Q
# moves between 0.3 ns (fastest decision) and 10 ns (a small input) after each edge.
set_input_delay -clock clk -max 10 [get_ports cmp]
set_input_delay -clock clk -min 0.3 [get_ports cmp]

# Enable
# EN comes from the pins with no phase to CLK. Its assertion clears at once and its release is
# synchronised by armed and run, while every other register holds its reset value until run rises.
# The clear's spread is bounded to a tenth of the period and removal is not checked.
set_input_delay -clock clk 0 [get_ports en]
set_max_delay 5 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# Standby
# STBY comes from the pins with no phase to CLK, like EN. Its assertion sets stby_held at once,
# and its release is taken by stby_held at the next edge and synchronised by stby_meta and
# stby_sync before any other register sees it. As for EN, the set's spread is bounded to a tenth
# of the period and removal is not checked.
set_input_delay -clock clk 0 [get_ports stby]
set_max_delay 5 -ignore_clock_latency -from [get_ports stby]
set_false_path -hold -from [get_ports stby]

# Codes, select, half, ready and fault
# Each output must be out 10 ns after the edge, which leaves the DAC switches and the comparator
# mux the rest of the period to settle.
set_output_delay -clock clk -max 40 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
