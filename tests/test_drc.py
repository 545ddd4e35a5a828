"""The DRC wrapper sees a violation (each cell's own kit DRC run is tests/test_cells_signoff.py)."""
from pathlib import Path

import klayout.db as db

from conftest import lyrdb_violations
from ucfg import drc


def test_drc_wrapper_reports_violations(tmp_path):
    # two 0.1 um Metal1 squares 0.05 um apart: M1.a (width), M1.b (space), M1.d (area)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("bad")
    m1 = ly.layer(8, 0)
    top.shapes(m1).insert(db.Box(0, 0, 100, 100))
    top.shapes(m1).insert(db.Box(150, 0, 250, 100))
    gds = tmp_path / "bad.gds"
    ly.write(str(gds))
    r = drc.run(gds, "bad", tmp_path / "drc")
    assert not r.clean
    assert {"M1.a", "M1.b", "M1.d"} <= set(r.counts)
    # the tests' own lyrdb reader must see them too, or the clean tests above prove nothing
    assert {"M1.a", "M1.b", "M1.d"} <= set(lyrdb_violations(sorted((tmp_path / "drc").glob("*.lyrdb"))))
