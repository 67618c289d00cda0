# Pin sides of the window logic
# Its digital pins go on the bottom edge, which becomes the macro's. pulse, pd and range face the
# analog part above, so the macro's wires to them are short and straight.

set_io_pin_constraint -region bottom:* -pin_names {clk wsel[0] wsel[1] ovf ready count[0] count[1] count[2] count[3] count[4] count[5] count[6] count[7] count[8] count[9] count[10] count[11] count[12] count[13] count[14] count[15]}

set die [ord::get_die_area]
set top [lindex $die 3]
place_pin -pin_name pulse -layer met2 -location [list $::env(PULSE_PIN_X) $top] -pin_size {0.28 1.0} -force_to_die_boundary
place_pin -pin_name pd -layer met2 -location [list $::env(PD_PIN_X) $top] -pin_size {0.28 1.0} -force_to_die_boundary
place_pin -pin_name range -layer met2 -location [list $::env(RANGE_PIN_X) $top] -pin_size {0.28 1.0} -force_to_die_boundary
