"""Datasheets: Liberty reading, the markdown tables, the one-page PDF with layout and waveform."""
from __future__ import annotations

import re
import shutil

import pytest

from ucfg import datasheet, kit, paths, pex, spec, verilog

CELL = "ucf_s2cff_1"
CASES = paths.REPO / "tests" / "cases" / "datasheet"


def test_reads_kit_liberty():
    r = datasheet.liberty_cell(kit.stdcell_lib("tt"), "sg13g2_dfrbp_1")
    assert r["area"] == pytest.approx(52.6176)
    assert 0 < r["leakage"] < spec.limit("char.leakage_max_nw")      # nW (the kit file is in pW)
    arcs = {(a["from"], a["to"], a["type"]): a for a in r["arcs"]}
    ck = arcs[("CLK", "Q", "rising_edge")]
    lo, hi = (spec.limit(f"datasheet.kit_clk_q_{k}_ps") * 1e-3 for k in ("min", "max"))    # ns
    assert lo < ck["rise"] < hi and lo < ck["fall"] < hi
    assert ("CLK", "D", "setup_rising") in arcs and ("CLK", "D", "hold_rising") in arcs
    assert r["pins"]["CLK"]["dir"] == "input" and r["pins"]["CLK"]["cap"] > 0
    mux = datasheet.liberty_cell(kit.stdcell_lib("tt"), "sg13g2_mux2_1")
    assert {a["from"] for a in mux["arcs"]} == {"A0", "A1", "S"}
    assert datasheet.liberty_cell(kit.stdcell_lib("tt"), "no_such_cell") is None


@pytest.fixture
def tree(tmp_path, monkeypatch, s2cff_gds):
    """build/ and views/ in tmp, with the cell's GDS and a fresh extraction."""
    for a in ("BUILD", "VIEWS"):
        monkeypatch.setattr(paths, a, tmp_path / a.lower())
    d = paths.build_dir(CELL)
    shutil.copy(s2cff_gds, d / f"{CELL}.gds")
    pex.run(d / f"{CELL}.gds", CELL)
    return tmp_path


def _our_liberty(corner: str):
    """Our Liberty for one corner: the hand-made tests/cases/datasheet/CELL_CORNER.lib (made-up
    numbers; stands in for the characterizer's file, only the reading is under test here)."""
    out = datasheet.lib_path(corner)
    out.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / f"{CELL}_{corner}.lib", out)


def test_markdown_without_liberty(tree):
    md = datasheet.markdown(CELL)
    m = verilog.model(CELL)
    assert m.function in md
    for p in m.inputs + m.outputs:
        assert f"| {p} |" in md
    w, h = datasheet.area(CELL)
    assert f"{w * h:.2f} um^2" in md
    assert "Not characterized yet" in md
    assert "sg13g2_dfrbp_1" in md and "| area um^2 |" in md


def test_markdown_tables_from_liberty(tree):
    for c in ("tt", "ss"):
        _our_liberty(c)
    md = datasheet.markdown(CELL)
    assert "Not characterized yet" not in md
    assert "tt rise ps" in md and "ss rise ps" in md and "ff rise ps" not in md
    # the numbers the two files state at the datasheet's point (their header comments)
    assert "| CLK -> Q | rising_edge | 123.4 | 111.1 | 234.5 | 222.2 |" in md
    assert "| leakage nW | 1.234 | 2.500 |" in md and "| tt leakage nW | 1.234 |" in md


def test_pdf_one_page_with_waveform(tree):
    w = datasheet.waveform(CELL, paths.build_dir(CELL) / "wave")
    v = kit.corner("tt").vdd
    q = w["out"][1]
    assert min(q) < spec.limit("wave.low_rel") * v and max(q) > spec.limit("wave.high_rel") * v, \
        "Q does not switch in the waveform"
    md, pdf = datasheet.write(CELL)
    assert md == paths.VIEWS / "datasheet" / f"{CELL}.md" and md.is_file()
    data = pdf.read_bytes()
    assert data.startswith(b"%PDF") and len(re.findall(rb"/Type\s*/Page\b", data)) == 1
    png = paths.build_dir(CELL) / f"{CELL}_layout.png"
    assert png.stat().st_size > spec.limit("datasheet.layout_png_min_bytes")
    mtime = pdf.stat().st_mtime_ns
    datasheet.write(CELL)                               # nothing changed: cached
    assert pdf.stat().st_mtime_ns == mtime


def test_committed_datasheets_are_current():
    for md in sorted((paths.VIEWS / "datasheet").glob("*.md")):
        cell = md.stem
        if not paths.gds(cell).is_file():
            continue                                   # not built here; nothing to compare with
        assert md.read_text() == datasheet.markdown(cell), f"rerun: ucfg datasheet {cell}"
