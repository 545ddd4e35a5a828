"""Where sources and outputs live in the repository (see the developers' guide)."""
from __future__ import annotations

from pathlib import Path

from .kit import KitError

REPO = Path(__file__).resolve().parents[1]
CELLS = REPO / "cells"
BUILD = REPO / "build"
VIEWS = REPO / "views"
REPORTS = REPO / "reports"
BENCHES = REPO / "benches"


def cell_names() -> list[str]:
    return sorted(p.name for p in CELLS.iterdir() if (p / f"{p.name}.cdl").is_file())


def laid_out_cells() -> list[str]:
    """Cells whose placement data exists (cells/CELL/layout.py): what `ucfg build --all` builds.
    A cell with only a CDL (or a layout_draft.py) is a schematic still waiting for its layout."""
    return [c for c in cell_names() if (CELLS / c / "layout.py").is_file()]


def check_cell(name: str) -> str:
    if name not in cell_names():
        raise KitError(f"unknown cell '{name}' (known: {', '.join(cell_names())})")
    return name


def cell_dir(name: str) -> Path:
    return CELLS / name


def build_dir(name: str) -> Path:
    d = BUILD / name
    d.mkdir(parents=True, exist_ok=True)
    return d


def gds(name: str) -> Path:
    return BUILD / name / f"{name}.gds"


def pex(name: str) -> Path:
    return BUILD / name / f"{name}.pex.spice"


def cdl(name: str) -> Path:
    return CELLS / name / f"{name}.cdl"
