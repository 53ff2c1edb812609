# tc_link_check timing constraints

current_design tc_link_check

# drive and load at the ports; 20 fF on each line stands in for the threshold modules
set_input_transition 0.12 [all_inputs]
set_load 0.02 [all_outputs]

# bound the decoder's evaluation from REQ and from the check part
set_max_delay 1.0 -from [get_ports {REQ C0 C1 C2}] -to [get_ports {D0 D1 D2 D3 D4 D5 D6 D7}]

# Cut timing at the DONE input of the CP gate, by instance and pin. In the
# wrapper DONE comes back to this pin from the checker and from the delay
# line, so both combinational loops close here, and a cut named this way
# stays the same from run to run.
set_disable_timing [get_pins cp_gate/A_N]
