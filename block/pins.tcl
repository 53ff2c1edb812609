# tc_link_check pin placement

# inputs on the left edge, decoder lines on the right
set_io_pin_constraint -region left:* -pin_names {REQ DONE C0 C1 C2}
set_io_pin_constraint -region right:* -pin_names {D0 D1 D2 D3 D4 D5 D6 D7}
