# tests/cases: test inputs written by this project

Every input a test feeds to the code under test is a committed file here (inputs taken from
elsewhere go to tests/fixtures/, each with where it came from). A damaged copy is a patch applied
to a copy at run time; its first lines say it is a deliberate test bug and what it breaks, and the test
checks that it applied. No GDS is committed: a layout is a text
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
| `char/ngspice_stall_at_stop.out` | ngspice output of a transient stopped by 'Timestep too small' at t = 5.9795e-08 s (its stop time), with one measurement | tests/test_char.py::test_stall_only_at_the_stop_time_is_accepted |
| `char/no_crossing.sp` | deck body: a node held at 0.1 V and a `.meas` for a 0.6 V crossing that never comes | tests/test_char.py::test_a_deck_that_missed_a_measurement_is_not_run_again |
| `char/zero_inputs_key.sed` | sed script on a written Liberty: each group's `ucfg inputs` key replaced by 16 zeros (a stale group) | tests/test_char.py::test_liberty_group_is_kept_only_while_its_inputs_are_unchanged |
| `datasheet/ucf_s2cff_1_tt.lib`, `_ss.lib` | hand-made Liberty files of ucf_s2cff_1 (made-up 2x2 tables, tt quoted cell name, ss unquoted); the numbers the datasheet must show are in each header comment | tests/test_datasheet.py |
| `lib/partial_old_tt.lib` | a tt Liberty as a partial `ucfg lib` finds it: ucf_rbuf_1, ucf_rmux2_1 and a vanished cell, made-up groups | tests/test_views_lib.py::test_partial_run_keeps_the_other_cells |
| `verilog/rbuf_1_inverts.patch` | unified diff on views/verilog/ucfg_cells.v: ucf_rbuf_1's `buf` becomes `not`; the model-vs-netlist check must flag every step | tests/test_verilog.py::test_comparison_sees_a_wrong_model |
| `demo/and4_comb_lut_inverted.bits` | and4_comb's bitstream with its 16 LUT bits inverted (not a `*.json` case: the bench checks and4_comb's expectations against it and must count errors) | tests/test_demo_icarus.py::test_wrong_bitstream_is_caught |
| `flow/inv_1_mn0_w700.sed` | sed script on the stand-in's CDL copy (kit sg13g2_inv_1): MN0 w 740n -> 700n; LVS must fail | tests/test_flow.py::test_flow_raises_on_lvs_mismatch |
