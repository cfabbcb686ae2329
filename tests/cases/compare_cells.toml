# Small cell table for tests/test_compare.py

[index]
slew_ns = [0.005, 0.015, 0.025]
load_pf = [0.002, 0.010, 0.020]

[bf_inv_1]
inputs   = ["A"]
function = { Y = "!A" }
arcs     = [{ pin = "A", output = "Y", sense = "negative_unate" }]
kit      = "sg13g2_inv_1"

[bf_dlyasym]
inputs   = ["A"]
function = { Z = "A" }
arcs     = [{ pin = "A", output = "Z", sense = "positive_unate" }]
kit      = "sg13g2_dlygate4sd3_1"

[bf_tap]
kind     = "tap"

[bf_fill_1]
kind     = "fill"
kit      = "sg13g2_fill_1"
