# pins on the die's left and top edges
place_pin -pin_name rst_n -layer met3 -location {0 35.0} -force_to_die_boundary
place_pin -pin_name run_n -layer met3 -location {0 29.0} -force_to_die_boundary
place_pin -pin_name clk -layer met3 -location {0 23.0} -force_to_die_boundary
place_pin -pin_name gate -layer met3 -location {0 17.0} -force_to_die_boundary
place_pin -pin_name en -layer met2 -location {30.0 46} -force_to_die_boundary
place_pin -pin_name rdy -layer met2 -location {24.0 46} -force_to_die_boundary
