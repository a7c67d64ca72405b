# Load cases

# Each driver drives every input pin of the cells built (under the side state of the arc that
# gives that pin's capacitance), at each fan-out and input transition; each receiver's output
# carries receiver_load_pf. Two drivers of unlike strength; transitions are points of the kit's
# index_1 (ns).
drivers = [
  { cell = "sg13g2_nand3b_1", pin = "B" },
  { cell = "sg13g2_buf_8", pin = "A" },
]
fanouts = [1, 4]
slews_ns = [0.0966, 0.6408]
receiver_load_pf = 0.001
