# Stage logic timing

current_design ingaro_logic

# ph1 at 20 MS/s
set clk_period 50.0
create_clock -name ph1 -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks ph1]

# The comparators decide 1 ns after ph1 falls and hold until the next strobe.
set_input_delay -max [expr $clk_period / 2 + 1.0] -clock ph1 [get_ports {t[*]}]
set_input_delay -min 0.0 -clock ph1 [get_ports {t[*]}]

# back-end code, enables and reset
set_input_delay -max 10.0 -clock ph1 [get_ports {b[*] swap_en trim_en rst_n}]
set_input_delay -min 0.0 -clock ph1 [get_ports {b[*] swap_en trim_en rst_n}]

# The decoder latches cfg when ph2 rises, half a period after ph1.
set_output_delay -max [expr $clk_period / 2] -clock ph1 [get_ports {cfg[*]}]
set_output_delay -max 10.0 -clock ph1 [get_ports {code[*] out[*]}]
set_output_delay -min 0.0 -clock ph1 [get_ports {cfg[*] code[*] out[*]}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
