# tc_link_check timing and antennas at one corner

read_db $::env(BLOCK_ODB)
read_liberty $::env(BLOCK_LIBERTY)
read_sdc $::env(BLOCK_SDC)
read_spef $::env(BLOCK_SPEF)
puts "corner $::env(BLOCK_CORNER)"

# report the worst path to each line, and the worst through the CP gate
report_checks -path_delay max -group_path_count 8 -fields {slew cap input_pins} -digits 3
report_checks -path_delay max -from [get_ports REQ] -fields {slew cap input_pins} -digits 3

# the path that benches/block_cp_path.sp simulates: REQ rising to D7 falling
report_checks -path_delay max -rise_from [get_ports REQ] -fall_to [get_ports D7] -fields {slew cap input_pins} -digits 3

# show the cut arcs, and that nothing from DONE is timed
report_disabled_edges
report_checks -path_delay max -from [get_ports DONE] -unconstrained -digits 3
report_worst_slack -max -digits 3

# check the routed wires for antenna ratios
check_antennas
puts "REPORT DONE"
