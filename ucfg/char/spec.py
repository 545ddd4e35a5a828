"""What a bench needs to know about a cell, as data: pins, clock, function, ties.

Add a cell by adding an entry to SPECS; the benches read only this record and the netlist's own
port order, so a latch or another flop needs no new bench code (combinational cells: kind 'comb'
is reserved, not characterized yet).
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field

from .. import kit
from ..kit import KitError


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str = "ff"              # 'ff' (edge-triggered), 'latch' (reserved), 'comb' (reserved)
    clock: str = "CLK"
    data: str = "D"
    out: str = "Q"
    outn: str | None = None       # inverted output, if the cell has one
    edge: str = "rising"          # the capturing clock edge
    ties: dict = field(default_factory=dict)   # other inputs held at 'vdd' or 'vss'
    power: str = "VDD"
    ground: str = "VSS"
    bits: int = 1                 # configuration bits stored (leakage per bit)


SPECS = {
    "ucf_s2cff_1": CellSpec("ucf_s2cff_1"),
    # kit reference flop: reset held inactive
    "sg13g2_dfrbp_1": CellSpec("sg13g2_dfrbp_1", outn="Q_N", ties={"RESET_B": "vdd"}),
    "sg13g2_dfrbpq_1": CellSpec("sg13g2_dfrbpq_1", ties={"RESET_B": "vdd"}),
}


def spec(cell: str) -> CellSpec:
    try:
        s = SPECS[cell]
    except KeyError:
        raise KitError(f"no bench description for cell '{cell}' (add it to ucfg/char/spec.py)") from None
    if s.kind != "ff":
        raise KitError(f"{cell}: kind '{s.kind}' is not characterized yet")
    return s


# ---------------------------------------------------------------- operating conditions
@dataclass(frozen=True)
class Cond:
    corner: str
    lib: str
    vdd: float
    temp: float


def cond(corner: str, vdd: float | None = None) -> Cond:
    c = kit.corner(corner)
    v = c.vdd if vdd is None else float(vdd)
    if not 0.8 <= v <= 1.65:
        raise KitError(f"VDD {v} V is outside 0.8 to 1.65 V")
    return Cond(c.name, c.lib, v, c.temp)


# ---------------------------------------------------------------- kit table indices
@functools.lru_cache(None)
def kit_indices(corner: str = "tt") -> dict:
    """Index values of the kit Liberty's templates (ns, pF), so our tables line up with the kit's."""
    base = corner if corner in ("tt", "ss", "ff") else "tt"   # sf/fs: the kit ships no Liberty
    text = kit.stdcell_lib(base).read_text()
    out = {}
    for name, body in re.findall(r"(?:lu_table_template|power_lut_template)\s*\((\w+)\)\s*\{(.*?)\}",
                                 text, re.S):
        idx = {k: [float(x) for x in v.split(",")]
               for k, v in re.findall(r"(index_\d)\s*\(\s*\"([^\"]*)\"", body)}
        out[name] = idx
    for need in ("TIMING_DELAY_7x7ds1", "CONSTRAINT_4x4", "mpw_CONSTRAINT_4x4"):
        if need not in out:
            raise KitError(f"kit Liberty {kit.stdcell_lib(base).name} has no template {need}")
    return out


def grid(corner: str, quick: bool = False) -> dict:
    """slews and loads (s, F) for delay tables, constraint slews; quick keeps first and last."""
    ix = kit_indices(corner)
    g = {"slew": [x * 1e-9 for x in ix["TIMING_DELAY_7x7ds1"]["index_1"]],
         "load": [x * 1e-12 for x in ix["TIMING_DELAY_7x7ds1"]["index_2"]],
         "cslew": [x * 1e-9 for x in ix["CONSTRAINT_4x4"]["index_1"]]}
    if quick:
        g = {k: [v[0], v[-1]] for k, v in g.items()}
    return g
