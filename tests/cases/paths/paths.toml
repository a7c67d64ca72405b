# Timed paths

# Every path's input ramps with this transition (ns, 20-80 %), in OpenSTA and in ngspice, and
# every output port of its netlist carries this capacitor (pF). Each path gives a level to every
# other input of its netlist; those levels choose the state of each stage.
input_transition_ns = 0.1
output_load_pf = 0.01

# three stages: xor2 A under !B, xor2 B under !A, o21ai B1 under A1&!A2
[[path]]
name = "b0-y1"
netlist = "synth/corner_block_mapped.v"
input = "b0"
output = "y1"
stages = ["u2", "u3", "u5"]
side = { a0 = 0, a1 = 0, a2 = 1, a3 = 0, b1 = 0, b2 = 0, b3 = 0, c = 0, s = 0 }

# xor2 B under A, twice; y0 also drives u5
[[path]]
name = "c-y0"
netlist = "synth/corner_block_mapped.v"
input = "c"
output = "y0"
stages = ["u2", "u3"]
side = { a0 = 1, a1 = 0, a2 = 0, a3 = 0, b0 = 1, b1 = 0, b2 = 0, b3 = 0, s = 0 }

# xor2 A under B, o21ai B1 under !A1&A2
[[path]]
name = "a0-y1"
netlist = "synth/corner_block_mapped.v"
input = "a0"
output = "y1"
stages = ["u3", "u5"]
side = { a1 = 1, a2 = 0, a3 = 0, b0 = 1, b1 = 0, b2 = 0, b3 = 0, c = 0, s = 1 }

# mux2 S under A0&!A1, o21ai A2
[[path]]
name = "s-y1"
netlist = "synth/corner_block_mapped.v"
input = "s"
output = "y1"
stages = ["u4", "u5"]
side = { a0 = 1, a1 = 0, a2 = 0, a3 = 0, b0 = 0, b1 = 1, b2 = 0, b3 = 0, c = 0 }

# mux2 A0 under A1&!S, o21ai A2
[[path]]
name = "b1-y1"
netlist = "synth/corner_block_mapped.v"
input = "b1"
output = "y1"
stages = ["u4", "u5"]
side = { a0 = 1, a1 = 1, a2 = 0, a3 = 0, b0 = 0, b2 = 0, b3 = 0, c = 0, s = 0 }

# a22oi A1 under A2&B1&!B2
[[path]]
name = "a2-y2"
netlist = "synth/corner_block_mapped.v"
input = "a2"
output = "y2"
stages = ["u1"]
side = { a0 = 0, a1 = 0, a3 = 1, b0 = 0, b1 = 0, b2 = 1, b3 = 0, c = 0, s = 0 }

# o21ai A1
[[path]]
name = "a2-y1"
netlist = "synth/corner_block_mapped.v"
input = "a2"
output = "y1"
stages = ["u5"]
side = { a0 = 1, a1 = 0, a3 = 0, b0 = 0, b1 = 0, b2 = 0, b3 = 0, c = 0, s = 0 }

# nand3b B
[[path]]
name = "b3-y3"
netlist = "synth/corner_block_mapped.v"
input = "b3"
output = "y3"
stages = ["u0"]
side = { a0 = 0, a1 = 0, a2 = 0, a3 = 0, b0 = 0, b1 = 1, b2 = 0, c = 0, s = 0 }

# nand3b A_N; s also drives u4, whose output stays high
[[path]]
name = "s-y3"
netlist = "synth/corner_block_mapped.v"
input = "s"
output = "y3"
stages = ["u0"]
side = { a0 = 0, a1 = 1, a2 = 0, a3 = 0, b0 = 0, b1 = 1, b2 = 0, b3 = 1, c = 0 }

# buf_8 A, which only the one-instance bench holds
[[path]]
name = "buf_a-buf_x"
netlist = "synth/one_instance.v"
input = "buf_a"
output = "buf_x"
stages = ["buffer"]
side = { nand3b_a_n = 0, nand3b_b = 0, nand3b_c = 0, xor_a = 0, xor_b = 0, mux_a0 = 0, mux_a1 = 0, mux_s = 0, a22oi_a1 = 0, a22oi_a2 = 0, a22oi_b1 = 0, a22oi_b2 = 0, o21ai_a1 = 0, o21ai_a2 = 0, o21ai_b1 = 0 }

# Twelve stages whose inner nets also drive sg13g2_buf_8 A inputs (one, two, then three a net), whose
# Miller charge flows after the delay threshold: u1 buf_8 A, u2 xor2 A under !B, u3 mux2 A0
# under A1&!S, u4 a22oi A1 under A2&!B1&B2, u5 o21ai A2 under !A1, u6 nand3b B, u7 xor2 B under
# A, u8 mux2 S under !A0&A1, u9 o21ai B1 under !A1&A2, u10 nand3b A_N, u11 a22oi B2 under
# A1&!A2&B1, u12 buf_8 A. The netlists are written by receivers.py. The input ramps in 0.05 ns
# and the output port carries 0.5 pF; the two "light" paths take the file's ramp and capacitor,
# so that the last stage's heavy load does not dilute the error of the others. receivers.py also
# writes receivers_4.v and receivers_a22oi_10.v, which are not timed here (README, Pin capacitance).
[[path]]
name = "receivers-1"
netlist = "tests/cases/paths/receivers_1.v"
input = "a"
output = "y"
stages = ["u1", "u2", "u3", "u4", "u5", "u6", "u7", "u8", "u9", "u10", "u11", "u12"]
input_transition_ns = 0.05
output_load_pf = 0.5
side = { u2_b = 0, u3_s = 0, u3_a1 = 1, u4_a2 = 1, u4_b1 = 0, u4_b2 = 1, u5_a1 = 0, u5_b1 = 1, u6_a_n = 0, u6_c = 1, u7_a = 1, u8_a0 = 0, u8_a1 = 1, u9_a1 = 0, u9_a2 = 1, u10_b = 1, u10_c = 1, u11_a1 = 1, u11_a2 = 0, u11_b1 = 1 }

[[path]]
name = "receivers-2"
netlist = "tests/cases/paths/receivers_2.v"
input = "a"
output = "y"
stages = ["u1", "u2", "u3", "u4", "u5", "u6", "u7", "u8", "u9", "u10", "u11", "u12"]
input_transition_ns = 0.05
output_load_pf = 0.5
side = { u2_b = 0, u3_s = 0, u3_a1 = 1, u4_a2 = 1, u4_b1 = 0, u4_b2 = 1, u5_a1 = 0, u5_b1 = 1, u6_a_n = 0, u6_c = 1, u7_a = 1, u8_a0 = 0, u8_a1 = 1, u9_a1 = 0, u9_a2 = 1, u10_b = 1, u10_c = 1, u11_a1 = 1, u11_a2 = 0, u11_b1 = 1 }

[[path]]
name = "receivers-3"
netlist = "tests/cases/paths/receivers_3.v"
input = "a"
output = "y"
stages = ["u1", "u2", "u3", "u4", "u5", "u6", "u7", "u8", "u9", "u10", "u11", "u12"]
input_transition_ns = 0.05
output_load_pf = 0.5
side = { u2_b = 0, u3_s = 0, u3_a1 = 1, u4_a2 = 1, u4_b1 = 0, u4_b2 = 1, u5_a1 = 0, u5_b1 = 1, u6_a_n = 0, u6_c = 1, u7_a = 1, u8_a0 = 0, u8_a1 = 1, u9_a1 = 0, u9_a2 = 1, u10_b = 1, u10_c = 1, u11_a1 = 1, u11_a2 = 0, u11_b1 = 1 }

[[path]]
name = "receivers-1-light"
netlist = "tests/cases/paths/receivers_1.v"
input = "a"
output = "y"
stages = ["u1", "u2", "u3", "u4", "u5", "u6", "u7", "u8", "u9", "u10", "u11", "u12"]
side = { u2_b = 0, u3_s = 0, u3_a1 = 1, u4_a2 = 1, u4_b1 = 0, u4_b2 = 1, u5_a1 = 0, u5_b1 = 1, u6_a_n = 0, u6_c = 1, u7_a = 1, u8_a0 = 0, u8_a1 = 1, u9_a1 = 0, u9_a2 = 1, u10_b = 1, u10_c = 1, u11_a1 = 1, u11_a2 = 0, u11_b1 = 1 }

[[path]]
name = "receivers-2-light"
netlist = "tests/cases/paths/receivers_2.v"
input = "a"
output = "y"
stages = ["u1", "u2", "u3", "u4", "u5", "u6", "u7", "u8", "u9", "u10", "u11", "u12"]
side = { u2_b = 0, u3_s = 0, u3_a1 = 1, u4_a2 = 1, u4_b1 = 0, u4_b2 = 1, u5_a1 = 0, u5_b1 = 1, u6_a_n = 0, u6_c = 1, u7_a = 1, u8_a0 = 0, u8_a1 = 1, u9_a1 = 0, u9_a2 = 1, u10_b = 1, u10_c = 1, u11_a1 = 1, u11_a2 = 0, u11_b1 = 1 }

[[path]]
name = "receivers-3-light"
netlist = "tests/cases/paths/receivers_3.v"
input = "a"
output = "y"
stages = ["u1", "u2", "u3", "u4", "u5", "u6", "u7", "u8", "u9", "u10", "u11", "u12"]
side = { u2_b = 0, u3_s = 0, u3_a1 = 1, u4_a2 = 1, u4_b1 = 0, u4_b2 = 1, u5_a1 = 0, u5_b1 = 1, u6_a_n = 0, u6_c = 1, u7_a = 1, u8_a0 = 0, u8_a1 = 1, u9_a1 = 0, u9_a2 = 1, u10_b = 1, u10_c = 1, u11_a1 = 1, u11_a2 = 0, u11_b1 = 1 }
