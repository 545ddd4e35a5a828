"""Bitstream writer and reference model for the demonstrator tile (demo/tile/ucfg_tile.v).

A tile configuration is a small JSON file (tests/cases/NAME.json):

    {"name": "xor4_reg",
     "lut": "I0 ^ I1 ^ I2 ^ I3",              # Python expression in I0..I3, or "0x6996"
     "route": {"I0": "IN0", "I1": "IN1", "I2": "IN2", "I3": "IN3"},
     "out": "q1"}                              # lut | q1 | q2 | i3

`write_case` turns it into NAME.bits beside it: 26 characters '0'/'1' in shift order (the first
character enters CSI first and ends in chain position p25). The reference model (`Tile`) gives the
expected OUT and THRU for a vector schedule; the Icarus and ngspice benches are generated from it.
"""
from __future__ import annotations

import json
import random
from dataclasses import dataclass
from pathlib import Path

from .kit import KitError

N_BITS = 26
# chain position of each field (see demo/tile/README.md)
LUT_BITS = list(range(0, 16))                   # C0..C15
SEL_BITS = {"I0": [16, 17, 18], "I1": [19, 20], "I2": [21, 22], "I3": [23]}
OSEL_BITS = [24, 25]                            # loaded into the cfglat pair by CLOAD
# which tile input each LUT-input mux can select, in select order
ROUTE = {
    "I0": ["IN0", "IN1", "IN2", "IN3", "IN4", "IN5", "IN6", "IN7"],   # ucf_rmux8_1
    "I1": ["IN0", "IN1", "IN2", "IN3"],                               # ucf_rmux4_1
    "I2": ["IN2", "IN3", "IN4", "IN5"],                               # ucf_rmux4_1
    "I3": ["IN3", "IN7"],                                             # ucf_rmux2_1
}
OUTS = ["lut", "q1", "q2", "i3"]                # output mux ucf_rmux4_1 A0..A3


@dataclass
class TileConfig:
    name: str
    truth: int                   # 16-bit LUT table, bit k = X for {I3,I2,I1,I0} = k
    route: dict[str, str]
    out: str

    @classmethod
    def from_dict(cls, d: dict) -> "TileConfig":
        try:
            name, lut, route, out = d["name"], d["lut"], d.get("route", {}), d["out"]
        except KeyError as e:
            raise KitError(f"tile configuration lacks {e}") from None
        truth = _truth(lut)
        full = {k: v[0] for k, v in ROUTE.items()}
        for k, v in route.items():
            if k not in ROUTE:
                raise KitError(f"unknown LUT input '{k}' (known: {', '.join(ROUTE)})")
            if v not in ROUTE[k]:
                raise KitError(f"{k} cannot select {v} (choices: {', '.join(ROUTE[k])})")
            full[k] = v
        if out not in OUTS:
            raise KitError(f"unknown output '{out}' (known: {', '.join(OUTS)})")
        return cls(name, truth, full, out)

    @classmethod
    def load(cls, path: Path) -> "TileConfig":
        try:
            return cls.from_dict(json.loads(Path(path).read_text()))
        except (OSError, json.JSONDecodeError) as e:
            raise KitError(f"cannot read tile configuration {path}: {e}") from None

    # ---------------------------------------------------------------- encoding
    def positions(self) -> list[int]:
        """Value of each chain position p0..p25."""
        v = [0] * N_BITS
        for k, p in enumerate(LUT_BITS):
            v[p] = (self.truth >> k) & 1
        for k, bits in SEL_BITS.items():
            s = ROUTE[k].index(self.route[k])
            for j, p in enumerate(bits):
                v[p] = (s >> j) & 1
        o = OUTS.index(self.out)
        for j, p in enumerate(OSEL_BITS):
            v[p] = (o >> j) & 1
        return v

    def shift_order(self) -> list[int]:
        """Bits in the order they enter CSI: p25 first, p0 last."""
        return list(reversed(self.positions()))


def _truth(lut) -> int:
    if isinstance(lut, int):
        t = lut
    elif isinstance(lut, str) and lut.strip().lower().startswith("0x"):
        t = int(lut, 16)
    elif isinstance(lut, str):
        t = 0
        for k in range(16):
            env = {f"I{j}": (k >> j) & 1 for j in range(4)}
            try:
                val = eval(lut, {"__builtins__": {}}, env)   # expression over I0..I3 only
            except Exception as e:
                raise KitError(f"bad LUT expression '{lut}': {e}") from None
            t |= (int(bool(val)) if not isinstance(val, int) else val & 1) << k
    else:
        raise KitError(f"bad LUT value {lut!r}")
    if not 0 <= t < 1 << 16:
        raise KitError(f"LUT table {t:#x} is not 16 bits")
    return t


# -------------------------------------------------------------------- reference model
class Tile:
    """Cycle model: IN is applied, then UCLK rises once; OUT/THRU are read before the next IN."""

    def __init__(self, cfg: TileConfig):
        self.cfg = cfg
        self.q1 = None    # unknown until clocked
        self.q2 = None

    def _inputs(self, inp: int) -> dict[str, int]:
        return {k: (inp >> int(self.cfg.route[k][2:])) & 1 for k in ROUTE}

    def lut(self, inp: int) -> int:
        i = self._inputs(inp)
        return (self.cfg.truth >> (i["I0"] | i["I1"] << 1 | i["I2"] << 2 | i["I3"] << 3)) & 1

    def step(self, inp: int) -> tuple[int | None, int]:
        """Apply IN=inp, clock UCLK once; return (OUT, THRU) seen after the edge with IN held."""
        self.q1, self.q2 = self.lut(inp), self.q1
        i = self._inputs(inp)
        out = {"lut": self.lut(inp), "q1": self.q1, "q2": self.q2, "i3": i["I3"]}[self.cfg.out]
        return out, i["I0"]


def vectors(cfg: TileConfig, n: int = 24, seed: int = 1) -> list[tuple[int, int | None, int]]:
    """(IN, expected OUT or None if not yet defined, expected THRU) per user-clock cycle.

    The first 16 cycles walk every value of the four routed inputs; the rest are random.
    """
    rng = random.Random(f"{cfg.name}-{seed}")
    ins = []
    for k in range(16):
        v = rng.randrange(256)
        for j, key in enumerate(("I0", "I1", "I2", "I3")):
            b = int(cfg.route[key][2:])
            v = (v & ~(1 << b)) | (((k >> j) & 1) << b)
        ins.append(v)
    ins += [rng.randrange(256) for _ in range(max(0, n - 16))]
    t = Tile(cfg)
    out = []
    for v in ins:
        o, th = t.step(v)
        out.append((v, o, th))
    return out


# -------------------------------------------------------------------- files
def bits_text(cfg: TileConfig) -> str:
    pos = cfg.positions()
    lines = [
        f"# ucfg_tile bitstream: {cfg.name}",
        f"# lut=0x{cfg.truth:04x} route={','.join(f'{k}={v}' for k, v in cfg.route.items())} "
        f"out={cfg.out}",
        "# one line, shift order: the first character enters CSI first (ends in p25)",
        "# positions p0..p25: " + "".join(map(str, pos)),
        "".join(map(str, cfg.shift_order())),
    ]
    return "\n".join(lines) + "\n"


def read_bits(path: Path) -> list[int]:
    lines = [ln.strip() for ln in Path(path).read_text().splitlines()
             if ln.strip() and not ln.startswith("#")]
    if len(lines) != 1 or len(lines[0]) != N_BITS or set(lines[0]) - {"0", "1"}:
        raise KitError(f"{path}: expected one line of {N_BITS} bits")
    return [int(c) for c in lines[0]]


def write_case(json_path: Path, out: Path | None = None) -> Path:
    cfg = TileConfig.load(json_path)
    out = Path(out) if out else Path(json_path).with_suffix(".bits")
    out.write_text(bits_text(cfg))
    return out
