set period 1000.0
set io_delay [expr {0.2 * $period}]

# CLOCKS
# clk drives only phasegen, so it is virtual here, and p1 rises 4 to 14 ns after it.
# Between p1's own registers the spread of that latency is removed by clock reconvergence
# pessimism removal only once the clocks are propagated, so an ideal-clock hold report
# before CTS shows up to 8 ns of false violation.
create_clock -name clk -period $period
create_clock -name p1 -period $period [get_ports p1]
set_clock_latency -source -min 4 [get_clocks p1]
set_clock_latency -source -max 14 [get_clocks p1]

# I/O
# The host changes its inputs on clk's falling edge and the comparator decides as p1 rises,
# and each settles within a fifth of the period. The levels must settle before p2, so they
# are held to p1's falling edge.
set host_inputs [get_ports {rst_n start tm short k_word* k_load}]
set levels      [get_ports {inen dac1en dac2en dac2fix dac2pol rst}]

set_input_delay  $io_delay -clock clk -clock_fall $host_inputs
set_input_delay  $io_delay -clock p1 [get_ports d]
set_output_delay $io_delay -clock p1 -clock_fall $levels
set_output_delay $io_delay -clock p1 [get_ports {busy done upper* lower* result*}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late  1.05
