# tests/cases: test inputs written by this project

Every input a test feeds to the code under test is a committed file here (inputs taken from
elsewhere go to tests/fixtures/, each with where it came from). A damaged copy is a patch applied
to a copy at run time; the test checks that it applied. No GDS is committed: a layout is a text
file that klayout.db reads, written to GDS in the test's tmp_path.

| file | what | used by |
|---|---|---|
| `drc/m1_two_squares.gds.txt` | GDS2 text layout, top cell `bad`: two 0.1 um Metal1 (8/0) squares 0.05 um apart (violates M1.a, M1.b, M1.d) | tests/test_drc.py |
| `lvs/s2cff_m9_wide.patch` | unified diff on cells/ucf_s2cff_1/ucf_s2cff_1.cdl: M9 (net2 pull-down) w 0.64u -> 0.74u; LVS must fail | tests/test_lvs.py |
| `pin_access/boxed_walled.lef` | LEF macro `ucfg_test_boxed`: pin A walled in by Metal2 OBS on four sides (0.34 um above it), pin B free | tests/test_pin_access.py |
| `pin_access/boxed_free.lef` | the same macro with the top Metal2 strap moved up 0.7 um: both pins reachable | tests/test_pin_access.py |
| `pdk_nokit/` | a PDK_ROOT holding only a made-up kit folder `nokit/` (a README keeps it in git), no ihp-sg13g2 | tests/test_cli.py::test_wrong_kit |
| `*.json`, `*.bits` | demonstrator-tile configurations (ucfg/bitstream.py) and the bitstreams `ucfg bitstream` writes from them | tests/test_demo_icarus.py, demo/flow.py |
| `spec/*.patch` | malformed copies of spec/, one fault each | tests/test_spec.py |
| `block/*.patch` | planted differences in the demonstrator block's SDC and config.mk | tests/test_block_constraints.py |
