current_design cal_fsm

set clk_period 25.0

# CLOCK
# clk is CLK inverted, so its rising edge starts phi1.
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PAD INPUTS
# rst_n is timed as a pad input too, so that its tree releases every register in the same cycle.
set pad_inputs [get_ports {rst_n cal_en trim_ovr trim_in[*] clr}]
set_input_delay -clock clk -max 5.0 $pad_inputs
set_input_delay -clock clk -min 1.0 $pad_inputs

# LATCH DECISION
# The latch strobes when CLK rises, half a period after clk, and its output follows the stage's
# phases (2.5 ns) and its own resolution (up to 1.2 ns) with margin.
set_input_delay -clock clk -max 17.0 [get_ports decision]
set_input_delay -clock clk -min 12.5 [get_ports decision]

# ANALOG CONTROLS
# The enables gate phases that start when CLK rises, so they settle within half a period after clk,
# less a kit inverter.
set analog_controls [get_ports {dac_code[*] clr_en az_en stb_en cal_sel cal_pol}]
set_output_delay -clock clk -max 13.0 $analog_controls
set_output_delay -clock clk -min 0.0 $analog_controls

# STATUS OUTPUTS
set status_outputs [get_ports {trim[*] cal_done cal_fail}]
set_output_delay -clock clk -max 5.0 $status_outputs
set_output_delay -clock clk -min 0.0 $status_outputs
