"""views/lef/ucfg_cells.lef: every cell LEF macro (views/lef/CELL.lef) in one library file.

The per-cell files are written by ucfg.lef only for cells that are DRC and LVS clean, so the
library holds signed-off cells only; a cell without a LEF yet is simply not in it.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import paths
from .kit import KitError
from .util import write_atomic

NAME = "ucfg_cells"
HEAD = 'VERSION 5.7 ;\nBUSBITCHARS "<>" ;\nDIVIDERCHAR "/" ;\n'


def out_path() -> Path:
    return paths.VIEWS / "lef" / f"{NAME}.lef"


def cell_lefs() -> list[Path]:
    return sorted(p for p in (paths.VIEWS / "lef").glob("*.lef") if p.stem != NAME)


def macro_of(lef: Path) -> str:
    text = lef.read_text()
    m = re.search(rf"^MACRO {re.escape(lef.stem)}\n.*?^END {re.escape(lef.stem)}\n", text, re.M | re.S)
    if not m:
        raise KitError(f"{lef}: no MACRO {lef.stem} ... END {lef.stem}")
    return m.group(0)


def text() -> str:
    macros = [macro_of(p) for p in cell_lefs()]
    return HEAD + "".join("\n" + m for m in macros) + "\nEND LIBRARY\n"


def write() -> Path:
    out = out_path()
    new = text()
    if out.is_file() and out.read_text() == new:
        return out
    return write_atomic(out, new)


def macros(path: Path | None = None) -> list[str]:
    return re.findall(r"^MACRO (\S+)", Path(path or out_path()).read_text(), re.M)
