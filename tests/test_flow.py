"""The whole flow on a stand-in: the kit's sg13g2_inv_1 (GDS and CDL read from the kit at run time)
in a temporary repository tree. The LEF pin shapes are checked against the kit's own LEF. The
damaged CDL copy is made by a committed script (tests/cases/flow/)."""
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from ucfg import flow, kit, paths

STAND_IN = "sg13g2_inv_1"
CASES = paths.REPO / "tests" / "cases" / "flow"
DIRS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def kit_lef_pins(cell):
    lef = kit.pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    assert lef.is_file(), f"no kit LEF at {lef}"
    body = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}", lef.read_text(), re.M | re.S).group(1)
    return _pins(body)


def _pins(body):
    pins = {}
    for name, txt in re.findall(r"PIN (\w+)\n(.*?)END \1", body, re.S):
        rects = [tuple(float(v) for v in r) for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", txt)]
        # compare covered area, not the rectangle split, which is a writer's choice
        pins[name] = db.Region([db.Box(*(round(v * 1000) for v in r)) for r in rects]).merged()
        pins[name + ".dir"] = re.search(r"DIRECTION (\w+)", txt).group(1)
        pins[name + ".use"] = re.search(r"USE (\w+)", txt).group(1)
    return pins


@pytest.fixture
def tree(tmp_path, monkeypatch):
    for a in ("CELLS", "BUILD", "VIEWS", "REPORTS"):
        monkeypatch.setattr(paths, a, tmp_path / a.lower())
    text = (kit.pdk_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl").read_text()
    sub = re.search(rf"^\.SUBCKT {STAND_IN} .*?^\.ENDS", text, re.M | re.S).group(0)
    (paths.CELLS / STAND_IN).mkdir(parents=True)
    paths.cdl(STAND_IN).write_text(sub + "\n")
    return tmp_path


def kit_gds(cell):
    ly = db.Layout()
    ly.read(str(kit.stdcell_gds()))
    out = db.Layout()
    out.dbu = ly.dbu
    out.create_cell(cell).copy_tree(ly.cell(cell))
    p = paths.build_dir(cell) / f"{cell}.gds"
    out.write(str(p))
    return p


def test_flow_on_kit_inverter(tree):
    r = flow.build(STAND_IN, corners=["tt"], build_gds=kit_gds, pin_directions=lambda c: DIRS)
    assert r.clean
    assert ".subckt sg13g2_inv_1" in r.pex.read_text()
    assert "**FLOATING" not in r.pex.read_text()
    lef = r.lef.read_text()
    assert "SIZE 1.44 BY 3.78 ;" in lef and "SITE CoreSite ;" in lef and "CLASS CORE ;" in lef
    ours = _pins(lef)
    ref = kit_lef_pins(STAND_IN)
    for pin in DIRS:
        assert ours[pin + ".dir"] == ref[pin + ".dir"]
        assert ours[pin + ".use"] == ref[pin + ".use"]
        # the kit clips rails to the cell (x 0..W) as our GDS does: same Metal1 area
        assert (ours[pin] ^ ref[pin]).is_empty(), pin
    rep = r.report.read_text()
    assert "| DRC" in rep and "clean" in rep and "match" in rep


def test_flow_raises_on_lvs_mismatch(tree):
    cdl = paths.cdl(STAND_IN)
    before = cdl.read_text()
    after = subprocess.run(["sed", "-f", str(CASES / "inv_1_mn0_w700.sed"), str(cdl)],
                           capture_output=True, text=True, check=True).stdout
    changed = [(a, b) for a, b in zip(before.splitlines(), after.splitlines()) if a != b]
    assert len(changed) == 1 and changed[0][1] == changed[0][0].replace("w=740.00n", "w=700.00n"), \
        f"inv_1_mn0_w700.sed did not apply: {changed}"
    cdl.write_text(after)
    with pytest.raises(kit.KitError, match="LVS"):
        flow.build(STAND_IN, build_gds=kit_gds, pin_directions=lambda c: DIRS)
    assert not (paths.VIEWS / "lef" / f"{STAND_IN}.lef").exists()


def test_extraction_is_one_netlist_per_layout(tmp_path):
    """Magic's ext2spice orders the parasitic capacitors differently on every run; pex.canonical makes
    two extractions of one GDS byte-identical (the characterization cache is keyed by the netlist)."""
    from conftest import extracted
    from ucfg import pex
    cell = "ucf_s2cff_1"
    extracted(cell)
    a = pex.run(paths.gds(cell), cell, out=tmp_path / "a.spice", work=tmp_path / "wa")
    b = pex.run(paths.gds(cell), cell, out=tmp_path / "b.spice", work=tmp_path / "wb")
    assert a.read_text() == b.read_text()
    raw = (tmp_path / "wa" / f"{cell}.raw.spice").read_text()
    caps = sorted(tuple(sorted(x.split()[1:3])) for x in raw.splitlines() if re.match(r"C\d+ ", x))
    assert caps == sorted(tuple(x.split()[1:3]) for x in a.read_text().splitlines() if re.match(r"C\d+ ", x))
