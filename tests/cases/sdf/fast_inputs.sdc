# A fast input of two_modules.v
set_input_transition 0.05 [get_ports {a[0]}]
