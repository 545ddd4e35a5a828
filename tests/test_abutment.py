"""The S2CFF in a block with itself (mirrored) and kit cells, in two rows sharing VDD: kit DRC clean.

Kit cells are referenced from the kit's own GDS at run time; the block exists only in build/abut/.
"""
import klayout.db as db

from conftest import CELL, lyrdb_violations, run_kit_drc
from ucfg import kit, paths

ROW_H = kit.ROW_H


def width(ly: db.Layout, cell: str) -> int:
    box = db.Region(ly.cell(cell).begin_shapes_rec(ly.layer(*kit.layer("prBoundary")))).bbox()
    assert box.left == 0 and box.bottom == 0
    return box.right


def row(ly, top, y: int, mirror_y: bool) -> int:
    """inv_1 | ours | ours mirrored in X (right edge against right edge) | dfrbp_1."""
    x = 0
    for name, flip in (("sg13g2_inv_1", False), (CELL, False), (CELL, True), ("sg13g2_dfrbp_1", False)):
        w = width(ly, name)
        # M90 mirrors about the y axis: the cell then spans x-w..x, so place its origin at x+w
        rot = (db.Trans.M90 if flip else db.Trans.R0) if not mirror_y else \
              (db.Trans.R180 if flip else db.Trans.M0)
        t = db.Trans(rot, x + w if flip else x, y)
        top.insert(db.CellInstArray(ly.cell(name).cell_index(), t))
        x += w
    return x


def test_abutment_drc_clean(s2cff_gds):
    out = paths.BUILD / "abut"
    out.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.read(str(kit.stdcell_gds()))
    ly.read(str(s2cff_gds))
    top = ly.create_cell("abut_block")
    h = round(ROW_H / ly.dbu)
    w0 = row(ly, top, 0, False)
    # second row mirrored in Y (MX) with its origin at 2*ROW_H: it spans ROW_H..2*ROW_H, VDD shared
    w1 = row(ly, top, 2 * h, True)
    assert w0 == w1
    gds = out / "abut_block.gds"
    opts = db.SaveLayoutOptions()
    opts.select_cell(top.cell_index())   # only the block and what it references
    ly.write(str(gds), opts)
    p, dbs = run_kit_drc(gds, "abut_block", out / "drc")
    assert dbs, p.stdout[-2000:]
    viol = lyrdb_violations(dbs)
    assert viol == {}, f"abutment DRC violations: {viol}"
    assert p.returncode == 0
