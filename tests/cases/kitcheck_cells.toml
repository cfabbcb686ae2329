# Small cell table for tests/test_kitcheck.py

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

[[bf_dlyasym.kit_limit]]
figure = "cell_rise"
limit  = 0.80
reason = "The rise is the purpose of the cell."

[bf_tbuf]
inputs      = ["A", "OE"]
function    = { Z = "A" }
three_state = { Z = "!OE" }
arcs        = [
    { pin = "A",  output = "Z", sense = "positive_unate", when = { OE = 1 } },
    { pin = "OE", output = "Z", sense = "positive_unate", type = "three_state_enable", data = "A" },
]
kit         = "sg13g2_ebufn_2"

[bf_tap]
kind     = "tap"

[bf_fill_1]
kind     = "fill"
kit      = "sg13g2_fill_1"
