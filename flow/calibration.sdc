create_clock -name clk -period 122 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# bitstream comes from the half-delay latch, which switches after the falling edge
set_input_delay -clock clk -clock_fall -max 10 [get_ports bitstream]
set_input_delay -clock clk -clock_fall -min 1 [get_ports bitstream]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {bitstream rst_n}]

# rst_n is asserted asynchronously and released through the synchroniser
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

set_output_delay -clock clk 24 [get_ports {trim[*] cal_short done saturated}]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
