# Inversion case of tests/inversion.rs

# The arc of the report "Temperature inversion" (`vicorner run --processes tt,ss`) whose delay at
# the middle point lies furthest below both ends of the range, 2.77 % below the nearer end, with
# its least at 57.5 C and a spread of 3.07 % against a held-out error of 0.80 %. A plain arc has
# the state "".
cell = "sg13g2_nand3b_1"
arc = "C->Y"
state = ""
edge = "cell_fall"
process = "tt"
vdd = 1.35
