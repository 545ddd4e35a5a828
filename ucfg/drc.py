"""Kit KLayout DRC (run_drc.py) on one GDS, verdict read from the result database.

Always `--no_density` (chip-level fill rules cannot hold for a lone cell) and never
`--disable_extra_rules`: the extra deck holds LU.a/LU.b (latch-up) and M2.d (min area).
"""
from __future__ import annotations

import shutil
from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb

from . import kit, paths, spec
from .util import run_tool


@dataclass
class DrcResult:
    gds: Path
    counts: dict[str, int] = field(default_factory=dict)   # violated rule -> marker count
    returncode: int = 0
    log: Path | None = None

    @property
    def clean(self) -> bool:
        # both the database (errors at most spec's drc.errors) and the deck's own exit status must
        # agree it is clean
        return sum(self.counts.values()) <= spec.limit("drc.errors") and self.returncode == 0

    def summary(self) -> str:
        if self.clean:
            return "clean"
        if not self.counts:
            return f"run_drc.py exit {self.returncode}, see {self.log}"
        return ", ".join(f"{r} x{n}" for r, n in sorted(self.counts.items()))


def parse_lyrdb(files: list[Path]) -> dict[str, int]:
    counts: dict[str, int] = {}
    for f in files:
        db = rdb.ReportDatabase("")
        db.load(str(f))
        for cat in db.each_category():
            n = _count(db, cat)
            if n:
                counts[cat.name()] = counts.get(cat.name(), 0) + n
    return counts


def _count(db, cat) -> int:
    # num_items() of a parent category includes its sub-categories; count leaves only
    subs = list(cat.each_sub_category())
    if subs:
        return sum(_count(db, s) for s in subs)
    return cat.num_items()


def run(gds: Path, top: str, run_dir: Path | None = None) -> DrcResult:
    gds = Path(gds).resolve()
    run_dir = Path(run_dir) if run_dir else paths.build_dir(top) / "drc"
    # a stale database from an earlier run must never be read as this run's verdict
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "run_drc.out"
    cmd = [kit.kit_python(), str(kit.drc_script()), f"--path={gds}", f"--topcell={top}",
           "--no_density", f"--run_dir={run_dir}"]
    rc = run_tool(cmd, cwd=run_dir, log=log)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise kit.KitError(f"DRC produced no .lyrdb for {top} (exit {rc}), see {log}")
    return DrcResult(gds=gds, counts=parse_lyrdb(dbs), returncode=rc, log=log)
