"""Every cell with layout data: kit DRC clean, kit LVS match, and clean in a block beside itself
(mirrored), beside kit cells and in a flipped row sharing VDD. DRC passes with at most
spec/limits.toml's drc.errors violations. These are the sign-off tests the
unmet list reads per cell (ucfg.unmet_list.SIGNOFF_TESTS); ucf_s2cff_1 also has more detailed
ones (test_drc's wrapper check, test_lvs, test_transistor_count)."""
import klayout.db as db
import pytest

from conftest import TEST_BUILD, kit_run, lyrdb_violations, run_kit_drc
from ucfg import kit, paths, spec

CELLS = paths.laid_out_cells()


@pytest.fixture(scope="module", params=CELLS)
def cell_gds(request):
    from ucfg import layout
    return request.param, layout.build_gds(request.param)


def test_drc_clean(cell_gds):
    cell, gds = cell_gds
    p, dbs = run_kit_drc(gds, cell, TEST_BUILD / cell / "drc")
    assert dbs, p.stdout[-2000:]
    v = lyrdb_violations(dbs)
    assert sum(v.values()) <= spec.limit("drc.errors"), v
    assert p.returncode == 0


def test_lvs_match(cell_gds):
    cell, gds = cell_gds
    p = kit_run([str(kit.lvs_script()), f"--layout={gds}", f"--netlist={paths.cdl(cell)}",
                 f"--topcell={cell}", "--run_mode=deep", f"--run_dir={TEST_BUILD / cell / 'lvs'}"],
                TEST_BUILD / cell / "lvs")
    out = p.stdout + p.stderr
    assert "Comparison mode: PASS" in out and "Congratulations! Netlists match" in out, out[-3000:]


def _width(ly, name):
    box = db.Region(ly.cell(name).begin_shapes_rec(ly.layer(*kit.layer("prBoundary")))).bbox()
    assert box.left == 0 and box.bottom == 0
    return box.right


def test_abutment_clean(cell_gds):
    cell, gds = cell_gds
    ly = db.Layout()
    ly.read(str(kit.stdcell_gds()))
    ly.read(str(gds))
    top = ly.create_cell("abut_block")
    h = round(kit.ROW_H / ly.dbu)
    for y, flip_row in ((0, False), (2 * h, True)):
        x = 0
        for name, mirror in (("sg13g2_inv_1", False), (cell, False), (cell, True), ("sg13g2_dfrbp_1", False)):
            w = _width(ly, name)
            rot = (db.Trans.M90 if mirror else db.Trans.R0) if not flip_row else \
                  (db.Trans.R180 if mirror else db.Trans.M0)
            top.insert(db.CellInstArray(ly.cell(name).cell_index(), db.Trans(rot, x + w if mirror else x, y)))
            x += w
    out = TEST_BUILD / cell / "abut"
    out.mkdir(parents=True, exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.select_cell(top.cell_index())
    ly.write(str(out / "abut_block.gds"), opts)
    p, dbs = run_kit_drc(out / "abut_block.gds", "abut_block", out / "drc")
    assert dbs, p.stdout[-2000:]
    v = lyrdb_violations(dbs)
    assert sum(v.values()) <= spec.limit("drc.errors"), v
