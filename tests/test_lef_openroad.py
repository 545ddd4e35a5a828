"""views/lef/ucfg_cells.lef: gathers every cell LEF, and OpenROAD reads it with the kit's tech LEF."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import run_guarded
from ucfg import kit, leflib, spec, verilog

PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lef"
TECH = PLATFORM / "sg13g2_tech.lef"
STDCELL = PLATFORM / "sg13g2_stdcell.lef"


def openroad(lefs: list[Path], tmp_path: Path, extra: str = "") -> subprocess.CompletedProcess:
    for f in lefs:
        if not f.is_file():
            pytest.fail(f"missing LEF {f}")
    tcl = tmp_path / "read.tcl"
    tcl.write_text("".join(f"read_lef {f}\n" for f in lefs) + extra + "exit\n")
    return run_guarded([kit.tool("openroad"), "-no_init", "-exit", str(tcl)], "guard.openroad_read_lef_s",
                       capture_output=True, text=True, cwd=tmp_path)


def problems(p: subprocess.CompletedProcess, allow=()) -> list[str]:
    out = (p.stdout + p.stderr).splitlines()
    bad = [ln for ln in out if re.search(r"\[(ERROR|WARNING)|^Error", ln)]
    return [ln for ln in bad if not any(a in ln for a in allow)]


def test_library_lef_gathers_every_cell_lef():
    lib = leflib.out_path()
    assert lib.is_file(), "run ucfg build (it gathers views/lef/*.lef)"
    assert lib.read_text() == leflib.text(), "views/lef/ucfg_cells.lef is stale: rerun ucfg build"
    assert sorted(leflib.macros()) == sorted(p.stem for p in leflib.cell_lefs())
    assert leflib.macros(), "no cell LEF in views/lef"


def test_openroad_reads_with_tech_lef(tmp_path):
    p = openroad([TECH, leflib.out_path()], tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    # the site CoreSite is the kit's, defined in its stdcell LEF (read in the next test): the only
    # message allowed when our library is read with the tech LEF alone is that reference
    bad = problems(p, allow=("references unknown site CoreSite",))
    assert len(bad) <= spec.limit("lef.openroad_warnings"), bad
    n = len(leflib.macros())
    assert f"created {n} library cells" in p.stdout


def test_openroad_reads_with_kit_cells_clean(tmp_path):
    dump = ("puts \"DBU [[ord::get_db_tech] getDbUnitsPerMicron]\"\n"
            "foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {\n"
            "  set ts {}; foreach t [$m getMTerms] { lappend ts [$t getName]:[$t getIoType]:[$t getSigType] }\n"
            "  puts \"M [$lib getName] [$m getName] [$m getWidth] [$m getHeight] [[$m getSite] getName] $ts\" } }\n")
    p = openroad([TECH, STDCELL, leflib.out_path()], tmp_path, dump)
    assert p.returncode == 0, p.stdout + p.stderr
    bad = problems(p)
    assert len(bad) <= spec.limit("lef.openroad_warnings"), bad
    dbu = int(re.search(r"^DBU (\d+)$", p.stdout, re.M).group(1))
    site_w, row = round(kit.SITE_W * dbu), round(kit.ROW_H * dbu)
    ours = {f[2]: f for f in (ln.split() for ln in p.stdout.splitlines() if ln.startswith("M "))
            if f[1] == "ucfg_cells"}
    assert sorted(ours) == sorted(leflib.macros())
    for name, f in ours.items():
        w, h, site = int(f[3]), int(f[4]), f[5]
        assert site == "CoreSite" and h == row and w % site_w == 0, f
        terms = {t.split(":")[0]: t.split(":")[1:] for t in f[6:]}
        m = verilog.model(name)
        assert set(terms) == set(m.inputs) | set(m.outputs) | {"VDD", "VSS"}, name
        assert terms["VDD"][1] == "POWER" and terms["VSS"][1] == "GROUND"
        for i in m.inputs:
            assert terms[i][0] == "INPUT", (name, i, terms[i])
        for o in m.outputs:
            assert terms[o][0] == "OUTPUT", (name, o, terms[o])
