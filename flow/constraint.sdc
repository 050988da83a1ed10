# eldrix_cal at 153 MHz
current_design eldrix_cal

set clk_period 6.536
create_clock -name clk -period $clk_period [get_ports clk]

# rst_n is asserted at any time and released through the two-flop synchroniser
set_false_path -from [get_ports rst_n]

# early comes from the phase detector with no relation to clk, and the falling-edge flop is its only sampler
set_false_path -from [get_ports early]

# trim and done
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
