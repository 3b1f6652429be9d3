source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [get_clocks p1]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# SLACK BY CORNER
foreach corner $::env(CORNERS) {
    puts "figure setup_$corner [worst_slack -max -corner $corner]"
    puts "figure hold_$corner [worst_slack -min -corner $corner]"
}

# ANTENNAS
puts "figure antenna_nets [check_antennas]"
