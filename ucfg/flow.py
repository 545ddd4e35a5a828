"""One cell from generator to sign-off views: GDS -> DRC -> LVS -> PEX -> LEF -> report.

LEF and PEX are only produced for a cell that is DRC and LVS clean, so nothing in views/ ever
describes a broken layout; the report is written either way so the failure is on record.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import drc, kit, lef, leflib, lvs, paths, pex, report


@dataclass
class BuildResult:
    cell: str
    gds: Path
    drc: drc.DrcResult
    lvs: lvs.LvsResult
    pex: Path | None = None
    lef: Path | None = None
    report: Path | None = None
    corners: list[str] = field(default_factory=list)

    @property
    def clean(self) -> bool:
        return self.drc.clean and self.lvs.match


def check_environment() -> None:
    """Everything a build needs, checked before anything is written."""
    kit.pdk_root()
    for t in ("magic", "ngspice", "klayout"):
        kit.tool(t)


def _layout():
    try:
        from . import layout
        return layout.build_gds, _directions(layout.pin_directions)
    except (ImportError, AttributeError) as e:
        raise kit.KitError(f"layout generator ucfg.layout is not available ({e})") from None


def _directions(from_layout: Callable[[str], dict]) -> Callable[[str], dict]:
    """Pin directions for the LEF: the cell's Verilog model says which pins are inputs and which
    outputs (the layout's guess from the CDL calls a transmission gate's data input an OUTPUT,
    because a device source/drain touches it); pins the model does not know keep the guess."""
    def get(cell: str) -> dict:
        from . import verilog
        d = dict(from_layout(cell))
        m = verilog.CELLS.get(cell)
        if m:
            d.update({p: "INPUT" for p in m.inputs})
            d.update({p: "OUTPUT" for p in m.outputs})
        return d
    return get


def _step(cell: str, name: str, t0: float, msg: str) -> None:
    print(f"[{cell}] {name:<6} {msg} ({time.monotonic() - t0:.1f} s)", flush=True)


def build(cell: str, corners: list[str] | None = None,
          build_gds: Callable[[str], Path] | None = None,
          pin_directions: Callable[[str], dict] | None = None) -> BuildResult:
    """Build and sign off one cell; raises kit.KitError (one line) if DRC or LVS fails.

    build_gds / pin_directions default to ucfg.layout's; tests pass stand-ins.
    """
    paths.check_cell(cell)
    corners = [kit.corner(c).name for c in (corners or [])]
    check_environment()
    if build_gds is None or pin_directions is None:
        lb, lp = _layout()
        build_gds, pin_directions = build_gds or lb, pin_directions or lp

    t = time.monotonic()
    gds = Path(build_gds(cell))
    _step(cell, "gds", t, str(gds))
    t = time.monotonic()
    d = drc.run(gds, cell)
    _step(cell, "drc", t, d.summary())
    t = time.monotonic()
    v = lvs.run(gds, paths.cdl(cell), cell)
    _step(cell, "lvs", t, v.summary())
    res = BuildResult(cell, gds, d, v, corners=corners)
    if not res.clean:
        res.report = report.write(cell, gds, paths.cdl(cell), d, v, None, None)
        why = []
        if not d.clean:
            why.append(f"DRC: {d.summary()}")
        if not v.match:
            why.append(f"LVS: {v.summary()}")
        raise kit.KitError(f"{cell} fails sign-off: {'; '.join(why)}")

    t = time.monotonic()
    res.pex = pex.run(gds, cell)
    _step(cell, "pex", t, str(res.pex))
    t = time.monotonic()
    res.lef = lef.write(gds, cell, pin_directions(cell))
    lib = leflib.write()
    _step(cell, "lef", t, f"{res.lef} (library {lib.name}: {len(leflib.macros(lib))} cells)")
    res.report = report.write(cell, gds, paths.cdl(cell), d, v, res.pex, res.lef)
    _step(cell, "report", t, str(res.report))
    return res
