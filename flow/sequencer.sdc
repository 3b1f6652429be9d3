set period 1000.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

# I/O
# The pins and the comparator's decision are taken to settle within a fifth of the period
# after the rising edge, and phasegen's latches to want the levels as early before it.
set_input_delay  $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late  1.05
