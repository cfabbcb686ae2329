# ----------------------------------------------------------------------------
# char_limits.toml  limits file that names no corner
# ----------------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"

[[spec]]
name = "dline_ratio"
figure = "dlyasym.rise_fall_ratio"
min = 2.5
max = 3.5
