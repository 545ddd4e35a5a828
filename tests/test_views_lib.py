"""The committed Liberty files (views/lib, written by `make lib`) as a block flow reads them.

Each corner's file must hold every laid-out cell, with the pins of its Verilog model, at the
corner's voltage and temperature, and OpenSTA must read it beside the kit's Liberty of the same
corner without a warning. A cell missing from one corner cannot be timed there by a block.
"""
from __future__ import annotations

import re
import shutil
import subprocess

import pytest

from ucfg import datasheet, kit, paths, spec, verilog

CORNERS = ("tt", "ss", "ff")


def _lib(corner):
    f = datasheet.lib_path(corner)
    assert f.is_file(), f"{f} missing (make lib)"
    return f


def _cells(text: str) -> dict[str, str]:
    return {name: body for name, body in datasheet._groups(text, "cell")}


@pytest.mark.parametrize("corner", CORNERS)
def test_every_cell_in_every_corner(corner):
    text = _lib(corner).read_text()
    c = kit.corner(corner)
    assert re.search(rf"nom_voltage : {c.vdd:g};", text) and re.search(rf"nom_temperature : {c.temp:g};", text)
    have = _cells(text)
    missing = sorted(set(paths.laid_out_cells()) - set(have))
    assert not missing, f"{_lib(corner).name} lacks {missing} (make lib)"
    for cell in paths.laid_out_cells():
        pins = set(re.findall(r"\bpin \(\s*\"?(\w+)\"?\s*\)", have[cell]))
        m = verilog.model(cell)
        assert pins == set(m.inputs) | set(m.outputs), (corner, cell, sorted(pins))


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_committed_liberty(corner, tmp_path):
    if not shutil.which("sta"):
        pytest.fail("OpenSTA 'sta' is not on PATH")
    name = kit.corner(corner).liberty
    cmds = [f"read_liberty {kit.stdcell_lib(corner)}", f"read_liberty {_lib(corner)}"]
    cmds += [f"report_lib_cell {name}/{c}" for c in paths.laid_out_cells()]
    tcl = tmp_path / "r.tcl"
    tcl.write_text("\n".join(cmds) + "\nexit\n")
    # a wall-clock guard against a hung sta, not a verdict (spec/limits.toml [guard])
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       timeout=spec.limit("guard.sta_read_liberty_s"))
    log = p.stdout + p.stderr
    assert p.returncode == 0 and "Warning" not in log and "Error" not in log, log
    for c in paths.laid_out_cells():
        assert f"Cell {c}" in log, (c, log[-2000:])


def test_partial_run_keeps_the_other_cells(monkeypatch, tmp_path):
    """`ucfg build A B` / `ucfg lib A` rewrite a corner's file with A and B characterized anew;
    every other existing cell keeps its group (the file stays the whole library's). The existing
    file is tests/cases/lib/partial_old_tt.lib."""
    from ucfg import sim
    from ucfg.char import liberty as L
    from ucfg.char.spec import cond, grid
    a, b, gone = "ucf_rbuf_1", "ucf_rmux2_1", "ucf_no_such_cell"
    dest = tmp_path / f"{kit.corner('tt').liberty}.lib"
    shutil.copy(paths.REPO / "tests" / "cases" / "lib" / "partial_old_tt.lib", dest)
    assert set(_cells(dest.read_text())) == {a, b, gone}
    monkeypatch.setattr(L, "characterize", lambda c, *a_, **k: {"cell": c, "cond": cond("tt"), "grid": grid("tt")})
    monkeypatch.setattr(L, "cell_text", lambda r: f"  cell ({r['cell']}) {{\n    area : 9;\n  }}\n")
    monkeypatch.setattr(sim, "close_sessions", lambda *a_: None)
    L.write("tt", [a], tmp_path)
    cells = _cells(dest.read_text())
    assert set(cells) == {a, b}                      # a fresh, b kept, a vanished cell dropped
    assert "area : 9" in cells[a] and "area : 2" in cells[b] and "pin (X)" in cells[b]
