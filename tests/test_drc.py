"""The DRC wrapper sees a violation (each cell's own kit DRC run is tests/test_cells_signoff.py)."""
import klayout.db as db

from conftest import CASES, lyrdb_violations
from ucfg import drc, kit, spec

# two 0.1 um Metal1 squares 0.05 um apart, as GDS2 text: M1.a (width), M1.b (space), M1.d (area)
BAD_LAYOUT = CASES / "drc" / "m1_two_squares.gds.txt"


def test_drc_wrapper_reports_violations(tmp_path):
    ly = db.Layout()
    ly.read(str(BAD_LAYOUT))
    # the committed layout is what this test says: one top cell 'bad', two shapes on the kit's Metal1
    assert [c.name for c in ly.top_cells()] == ["bad"]
    assert [(i.layer, i.datatype) for i in ly.layer_infos()] == [kit.layer("Metal1")]
    assert ly.top_cell().shapes(ly.find_layer(*kit.layer("Metal1"))).size() == 2
    gds = tmp_path / "bad.gds"
    ly.write(str(gds))
    r = drc.run(gds, "bad", tmp_path / "drc")
    assert not r.clean
    assert sum(r.counts.values()) > spec.limit("drc.errors"), r.counts
    assert {"M1.a", "M1.b", "M1.d"} <= set(r.counts)
    # the tests' own lyrdb reader must see them too, or the clean tests prove nothing
    seen = lyrdb_violations(sorted((tmp_path / "drc").glob("*.lyrdb")))
    assert sum(seen.values()) > spec.limit("drc.errors"), seen
    assert {"M1.a", "M1.b", "M1.d"} <= set(seen)
