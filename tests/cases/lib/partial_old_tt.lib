/* tests/test_views_lib.py::test_partial_run_keeps_the_other_cells: a tt Liberty as a partial
   `ucfg lib ucf_rbuf_1` finds it. ucf_rbuf_1 is characterized anew, ucf_rmux2_1 keeps its group
   unchanged, ucf_no_such_cell is no longer a cell and is dropped. Made-up groups (full grid:
   no "REDUCED" line); only the merge is under test. */
library (ucfg_typ_1p20V_25C) {
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (ucf_rbuf_1) {
    area : 1;
  }
  cell (ucf_rmux2_1) {
    area : 2;
    pin (X) {
    }
  }
  cell (ucf_no_such_cell) {
    area : 3;
  }
}
