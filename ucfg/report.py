"""reports/CELL.md: size, device count and sign-off verdicts of one cell build."""
from __future__ import annotations

import re
import shlex
import sys
from pathlib import Path

import klayout.db as db

from . import kit, netlist, paths
from .util import write_atomic

REF_CELL, REF_WIDTH = "sg13g2_dfrbp_1", 13.92   # kit D flip-flop (with reset) prBoundary width


def cdl_devices(cdl: Path, top: str) -> dict[str, int]:
    """Device model -> count in subckt `top`, flattened (a chain's bit subcircuits count too)."""
    counts: dict[str, int] = {}
    for m in netlist.read(Path(cdl), top).devices:
        counts[m.kind] = counts.get(m.kind, 0) + 1
    return counts


def bits(top: str) -> int:
    """Configuration bits the cell stores (the characterizer's spec; 1 if it has none)."""
    from .char.spec import SPECS
    s = SPECS.get(top)
    return s.bits if s is not None else 1


def boundary(gds: Path, top: str) -> tuple[float, float]:
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*kit.layer("prBoundary"))
    if li is None or ly.cell(top) is None:
        raise kit.KitError(f"{gds}: no prBoundary in {top}")
    b = db.Region(ly.cell(top).begin_shapes_rec(li)).bbox()
    return b.width() * ly.dbu, b.height() * ly.dbu


def _rel(p) -> str:
    if not p:
        return "-"
    p = Path(p).resolve()
    return str(p.relative_to(paths.REPO)) if p.is_relative_to(paths.REPO) else str(p)


def write(top: str, gds: Path, cdl: Path, drc, lvs, pex: Path | None, lef: Path | None,
          out: Path | None = None) -> Path:
    out = Path(out) if out else paths.REPORTS / f"{top}.md"
    w, h = boundary(gds, top)
    devs = cdl_devices(cdl, top)
    cmd = " ".join(shlex.quote(a) for a in [Path(sys.argv[0]).name, *sys.argv[1:]])
    nb = bits(top)
    ratio = w / nb / REF_WIDTH          # per stored bit: a chain against one kit flip-flop each
    lines = [
        f"# {top}",
        "",
        f"Produced by `{cmd}`.",
        "",
        "| item | value |",
        "|---|---|",
        f"| width | {w:.2f} um ({round(w / kit.SITE_W)} sites of {kit.SITE_W}) |",
        f"| height | {h:.2f} um |",
        f"| area | {w * h:.2f} um^2 |",
        f"| devices (CDL) | {sum(devs.values())} ("
        + ", ".join(f"{n} {k}" for k, n in sorted(devs.items())) + ") |",
        f"| DRC (kit run_drc.py --no_density, extra rules on) | {drc.summary()} |",
        f"| LVS (kit run_lvs.py deep vs {_rel(cdl)}) | {lvs.summary() if lvs else 'not run'} |",
        *([f"| width per bit ({nb} bits) | {w / nb:.2f} um |"] if nb > 1 else []),
        f"| width{' per bit' if nb > 1 else ''} vs {REF_CELL} ({REF_WIDTH} um) | {ratio:.2f}x "
        f"({'not wider' if w / nb <= REF_WIDTH + 1e-9 else 'WIDER'}; {REF_CELL} also has a reset) |",
        f"| GDS | {_rel(gds)} |",
        f"| PEX netlist (Magic, C) | {_rel(pex)} |",
        f"| LEF | {_rel(lef)} |",
        "",
    ]
    # the characterizer's sections (ucfg.char.report.write_section) live below its marker: keep them
    mark = "<!-- ucfg char:"
    if out.is_file() and mark in out.read_text():
        old = out.read_text()
        lines.append(old[old.index(mark):])
    return write_atomic(out, "\n".join(lines))
