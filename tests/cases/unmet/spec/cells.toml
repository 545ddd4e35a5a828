# a made-up library for tests/test_unmet.py: ucx_a is laid out, ucx_b has only a CDL, ucx_c nothing
[[cell]]
name = "ucx_a"
kind = "comb"
pins = ["A", "X", "VDD", "VSS"]
neighbours = ["sg13g2_buf_1"]
phase = 1

[[cell]]
name = "ucx_b"
kind = "flop"
pins = ["D", "CLK", "Q", "VDD", "VSS"]
neighbours = []
phase = 1

[[cell]]
name = "ucx_c"
kind = "flop"
pins = ["D", "CLK", "Q", "VDD", "VSS"]
neighbours = []
phase = 2
