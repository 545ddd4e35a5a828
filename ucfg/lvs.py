"""Kit KLayout LVS (run_lvs.py, deep mode) of a GDS against the hand CDL.

run_lvs.py exits 0 even when the netlists do not match, so the verdict is read from its log:
a pass needs both of the kit's pass lines and none of its fail lines (strings taken from a run
of the kit deck on sg13g2_inv_1, matching and with a wrong W).
"""
from __future__ import annotations

import shutil
from dataclasses import dataclass
from pathlib import Path

from . import kit, paths
from .util import run_tool

PASS_LINES = ("Congratulations! Netlists match", "Comparison mode: PASS")
FAIL_LINES = ("Netlists don't match", "Comparison mode: FAIL")


@dataclass
class LvsResult:
    gds: Path
    cdl: Path
    match: bool
    log: Path
    extracted: Path | None
    reason: str = ""

    @property
    def clean(self) -> bool:
        return self.match

    def summary(self) -> str:
        return "match" if self.match else f"MISMATCH ({self.reason}), see {self.log}"


def verdict(text: str) -> tuple[bool, str]:
    fails = [s for s in FAIL_LINES if s in text]
    if fails:
        return False, fails[0]
    missing = [s for s in PASS_LINES if s not in text]
    if missing:
        return False, f"no '{missing[0]}' in the log (deck aborted?)"
    return True, ""


def run(gds: Path, cdl: Path, top: str, run_dir: Path | None = None) -> LvsResult:
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    run_dir = Path(run_dir) if run_dir else paths.build_dir(top) / "lvs"
    shutil.rmtree(run_dir, ignore_errors=True)   # no stale log may supply the verdict
    run_dir.mkdir(parents=True)
    log = run_dir / "run_lvs.out"
    cmd = [kit.kit_python(), str(kit.lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"]
    rc = run_tool(cmd, cwd=run_dir, log=log)
    ok, reason = verdict(log.read_text(errors="replace"))
    if ok and rc != 0:
        ok, reason = False, f"run_lvs.py exit {rc}"
    ext = run_dir / f"{top}_extracted.cir"
    return LvsResult(gds, cdl, ok, log, ext if ext.is_file() else None, reason)
