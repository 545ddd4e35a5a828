"""Kit DRC (--no_density, extra rules on) on the generated S2CFF, plus a check that a violation is seen."""
from pathlib import Path

import klayout.db as db

from conftest import CELL, TEST_BUILD, lyrdb_violations, run_kit_drc
from ucfg import drc


def test_s2cff_drc_clean(s2cff_gds):
    p, dbs = run_kit_drc(s2cff_gds, CELL, TEST_BUILD / "drc")
    assert dbs, p.stdout[-2000:]
    viol = lyrdb_violations(dbs)
    assert viol == {}, f"DRC violations: {viol}"
    assert p.returncode == 0, p.stdout[-2000:]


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
