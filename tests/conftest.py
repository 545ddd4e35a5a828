"""Shared fixtures: the S2CFF layout is generated once per session and signed off by the kit decks.

The tests call the kit's run_drc.py / run_lvs.py themselves and read their outputs directly, so a
bug in ucfg.drc / ucfg.lvs cannot make them pass. Limits come from spec/limits.toml (ucfg.spec.limit),
committed test inputs from tests/cases/ (CASES; each file is described in tests/cases/README.md).
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ucfg import kit, paths, spec

CELL = "ucf_s2cff_1"
TEST_BUILD = paths.BUILD / "test"
CASES = paths.REPO / "tests" / "cases"


def run_guarded(cmd: list[str], guard: str, **kw) -> subprocess.CompletedProcess:
    """subprocess.run under the wall-clock hang guard spec.limit(guard), a key of [guard] in
    spec/limits.toml. The guard only stops a hung process; when it fires the test fails saying so,
    never with a verdict on what the process was checking."""
    s = spec.limit(guard)
    try:
        return subprocess.run(cmd, timeout=s, **kw)
    except subprocess.TimeoutExpired:
        pytest.fail(f"hang guard {guard} = {s} s (spec/limits.toml) stopped a hung {Path(cmd[0]).name} "
                    f"process: no verdict, the run did not finish", pytrace=False)


def kit_run(args: list[str], run_dir: Path) -> subprocess.CompletedProcess:
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    return subprocess.run([kit.kit_python(), *args], cwd=run_dir, env=kit.kit_env(),
                          capture_output=True, text=True)


def run_kit_drc(gds: Path, top: str, run_dir: Path) -> tuple[subprocess.CompletedProcess, list[Path]]:
    # all rules but chip-level density; extra rules (latch-up, M2.d) stay on
    p = kit_run([str(kit.drc_script()), f"--path={gds}", f"--topcell={top}", "--no_density",
                 f"--run_dir={run_dir}"], run_dir)
    return p, sorted(run_dir.glob("*.lyrdb"))


def lyrdb_violations(files: list[Path]) -> dict[str, int]:
    import klayout.rdb as rdb
    out: dict[str, int] = {}
    for f in files:
        db = rdb.ReportDatabase("")
        db.load(str(f))
        for item in db.each_item():
            name = db.category_by_id(item.category_id()).name()
            out[name] = out.get(name, 0) + 1
    return out


@pytest.fixture(scope="session")
def s2cff_gds() -> Path:
    from ucfg import layout   # the generator under test; its absence is a failure, not a skip
    gds = Path(layout.build_gds(CELL))
    assert gds.is_file() and gds == paths.gds(CELL)
    return gds


@pytest.fixture(scope="session")
def s2cff_lvs(s2cff_gds) -> tuple[subprocess.CompletedProcess, Path]:
    run_dir = TEST_BUILD / "lvs"
    p = kit_run([str(kit.lvs_script()), f"--layout={s2cff_gds}", f"--netlist={paths.cdl(CELL)}",
                 f"--topcell={CELL}", "--run_mode=deep", f"--run_dir={run_dir}"], run_dir)
    return p, run_dir


def extracted(cell: str) -> Path:
    """The cell's extracted netlist, generated here when this checkout has none yet (CI starts from
    a clean tree: `make test` must not depend on an earlier `make cells`). Layout and extraction
    are the code under test's own steps; sign-off of the layout is tested in test_cells_signoff."""
    from ucfg import layout, pex
    if not paths.pex(cell).is_file():
        pex.run(Path(layout.build_gds(cell)), cell)
    assert paths.pex(cell).is_file(), f"{cell}: no extraction"
    return paths.pex(cell)
