# euplo_cal timing constraints

current_design euplo_cal

# 50 kHz calibration clock: one SAR bit each 20 us period
create_clock -name clk -period 20000 [get_ports clk]

# cmp: the comparator has decided 4 us before each edge; it moves only after d has moved
set_input_delay -clock clk -max 16000 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# d, cal, cmp_en: the channel takes the rest of the bit to settle (16 us) and decide (4 us), so they land within 10 ns of the edge
set_output_delay -clock clk -max 19990 [get_ports {d[*] cal cmp_en}]
set_output_delay -clock clk -min 0 [get_ports {d[*] cal cmp_en}]

# done: held to the same 10 ns as the channel's inputs
set_output_delay -clock clk -max 19990 [get_ports done]
set_output_delay -clock clk -min 0 [get_ports done]

# rst_n, en: asynchronous, timed from the edge as recovery and removal through clear_n
set_input_delay -clock clk -max 0 [get_ports {rst_n en}]
set_input_delay -clock clk -min 0 [get_ports {rst_n en}]

# drive and load of the pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# derate cells and nets by 5% each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05
