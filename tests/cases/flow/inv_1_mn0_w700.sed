# tests/test_flow.py::test_flow_raises_on_lvs_mismatch: in the stand-in's CDL copy (sg13g2_inv_1 as
# the kit's CDL states it), the NMOS MN0 narrowed from 740 nm to 700 nm; the layout keeps 740 nm,
# so LVS must fail
s/^\(MN0 .*\) w=740\.00n /\1 w=700.00n /
