# Conditions of two_modules.v
set_input_transition 0.3 [get_ports {a[0]}]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X -input_transition_rise 0.05 -input_transition_fall 0.05 [get_ports s]
set_load 0.02 [get_ports {x.q}]
