# Single-edge entries of sg13g2_a22oi_1 at typ_1p20V_25C

# the two entries the two-edge bench put 6.7 % and 7.3 % off, input falling
[[entry]]
arc = "A2->Y when A1&B1&!B2"
kind = "rise_transition"
slew_ns = 0.3294
load_pf = 0.001

[[entry]]
arc = "A1->Y when A2&!B1&!B2"
kind = "cell_rise"
slew_ns = 0.0381
load_pf = 0.001

# the same arcs with the input rising
[[entry]]
arc = "A2->Y when A1&B1&!B2"
kind = "fall_transition"
slew_ns = 0.3294
load_pf = 0.001

[[entry]]
arc = "A1->Y when A2&!B1&!B2"
kind = "cell_fall"
slew_ns = 0.0381
load_pf = 0.001
