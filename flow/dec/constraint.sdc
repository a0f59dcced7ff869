current_design dec_sinc3

set clk_period 10.0
create_clock -name dclk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks dclk]
set_clock_uncertainty -hold 0.05 [get_clocks dclk]

# INPUTS
# The captured bits are held to change at least 0.75 ns before and after the DCLK edge by the
# capture_setup and capture_hold rows of the modulator, measured at the WORD ports.
set capture_margin 0.75
set_input_delay -clock dclk -max [expr {$clk_period - $capture_margin}] [get_ports {bits[*]}]
set_input_delay -clock dclk -min $capture_margin [get_ports {bits[*]}]

# Reset comes from a register of the system on DCLK.
set_input_delay -clock dclk -max 5.0 [get_ports reset]
set_input_delay -clock dclk -min $capture_margin [get_ports reset]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [list [get_ports reset] [get_ports {bits[*]}]]

# OUTPUTS
set_output_delay -clock dclk -max 2.0 [all_outputs]
set_output_delay -clock dclk -min 0.0 [all_outputs]
set_load 0.010 [all_outputs]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
