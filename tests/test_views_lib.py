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

from ucfg import datasheet, kit, paths, verilog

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
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True, timeout=300)
    log = p.stdout + p.stderr
    assert p.returncode == 0 and "Warning" not in log and "Error" not in log, log
    for c in paths.laid_out_cells():
        assert f"Cell {c}" in log, (c, log[-2000:])
