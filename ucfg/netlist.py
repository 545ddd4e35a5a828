"""Read the hand-written CDL: pins and MOS devices of one subcircuit."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    kind: str     # sg13_lv_nmos | sg13_lv_pmos
    w: float      # um
    l: float      # um

    @property
    def is_p(self) -> bool:
        return self.kind.endswith("pmos")


@dataclass
class Subckt:
    name: str
    pins: list[str]
    devices: list[Mos]

    def device(self, name: str) -> Mos:
        for m in self.devices:
            if m.name.upper() == name.upper():
                return m
        raise KeyError(f"{self.name}: no device {name}")


def _um(v: str) -> float:
    v = v.lower().rstrip("m")  # 'u' suffix expected; plain numbers are metres in SPICE
    if v.endswith("u"):
        return float(v[:-1])
    if v.endswith("n"):
        return float(v[:-1]) / 1000
    return float(v) * 1e6


def read(path: Path, name: str | None = None) -> Subckt:
    lines, cur = [], None
    for raw in Path(path).read_text().splitlines():
        s = raw.split("$")[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    for s in lines:
        tok = s.split()
        if tok[0].upper() == ".SUBCKT" and (name is None or tok[1] == name):
            cur = Subckt(tok[1], [t for t in tok[2:] if "=" not in t], [])
        elif cur and tok[0].upper() == ".ENDS":
            return cur
        elif cur and tok[0][0] in "Mm":
            params = dict(t.lower().split("=", 1) for t in tok[6:] if "=" in t)
            cur.devices.append(Mos(tok[0], tok[1], tok[2], tok[3], tok[4], tok[5],
                                   _um(params["w"]), _um(params["l"])))
    raise ValueError(f"{path}: no subcircuit {name or ''}")
