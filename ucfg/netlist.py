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


def _lines(path: Path) -> list[str]:
    lines: list[str] = []
    for raw in Path(path).read_text().splitlines():
        s = raw.split("$")[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    return lines


def read_all(path: Path) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Every subcircuit in the file: name -> (pins, element lines as token lists)."""
    out, cur = {}, None
    for s in _lines(path):
        tok = s.split()
        if tok[0].upper() == ".SUBCKT":
            cur = tok[1]
            out[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif tok[0].upper() == ".ENDS":
            cur = None
        elif cur:
            out[cur][1].append(tok)
    return out


def read(path: Path, name: str | None = None) -> Subckt:
    """One subcircuit, flattened: an instance X1 of a subcircuit in the same file contributes
    devices X1.M... and internal nets X1.net (hierarchy keeps repeated bits readable in the CDL)."""
    subs = read_all(path)
    if name is None:
        name = next(iter(subs), None)
    if name not in subs:
        raise ValueError(f"{path}: no subcircuit {name or ''}")

    def flat(sub: str, prefix: str, conn: dict[str, str]) -> list[Mos]:
        pins, elems = subs[sub]
        net = lambda n: conn.get(n, f"{prefix}{n}" if prefix else n)  # noqa: E731
        out = []
        for tok in elems:
            if tok[0][0] in "Mm":
                params = dict(t.lower().split("=", 1) for t in tok[6:] if "=" in t)
                out.append(Mos(prefix + tok[0], net(tok[1]), net(tok[2]), net(tok[3]), net(tok[4]),
                               tok[5], _um(params["w"]), _um(params["l"])))
            elif tok[0][0] in "Xx":
                args = [t for t in tok[1:] if "=" not in t]
                child = args[-1]
                cpins = subs[child][0]
                out += flat(child, f"{prefix}{tok[0]}.", {p: net(a) for p, a in zip(cpins, args[:-1])})
        return out

    pins = subs[name][0]
    return Subckt(name, pins, flat(name, "", {p: p for p in pins}))
