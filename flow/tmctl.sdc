# Test-mode controller constraints

current_design tmctl

# 50 MHz fits a tester clock and the SoC clock
# The flow reads the period for synthesis from the line that sets clk_period.
set clk_period 20.0
set io_delay 4.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Ports
# step is asynchronous to clk and goes to a synchroniser. It keeps the same budget as key, so
# the synchroniser's first stage is timed like any other register.
set inputs [list [get_ports rst_n] [get_ports key] [get_ports step]]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 [all_outputs]

# 5 % derate on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
