"""Place transistors in two diffusion rows on the slot grid, sharing diffusion where it can.

A cell's row is a string of device names from its CDL, left to right ('|' forces a diffusion break,
'.' leaves one gate column empty). Neighbours share their common source/drain when they have one of
equal width; otherwise the engine breaks the diffusion (four slots: Act.b between the two).
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

import klayout.db as db

from .. import devices as devgen
from .. import kit
from ..netlist import Mos, Subckt
from . import grid as g


@dataclass
class Placed:
    mos: Mos
    gate_slot: int
    left: str          # net on the left source/drain (slot gate_slot-1)
    right: str

    @property
    def x(self) -> int:
        return g.slot_x(self.gate_slot)

    @property
    def y(self) -> int:
        half = g.um(self.mos.w) // 2
        return g.P_ACT_Y1 - half if self.mos.is_p else g.N_ACT_Y0 + half


@dataclass
class Shape:
    layer: str         # kit layer name
    box: db.Box
    net: str | None    # None: no net (Activ, implants)


@dataclass
class Placement:
    devices: list[Placed] = field(default_factory=list)
    n_slots: int = 0


def _sd(m: Mos) -> tuple[str, str]:
    return m.d, m.s


def _expand(spec: str, sub: Subckt) -> list:
    """Tokens to devices; 'M22*2' draws M22 as two parallel fingers of half its width, and 'M22!'
    turns a chain's first device around (source on the left)."""
    out = []
    for tok in spec.split():
        if tok in "|.":
            out.append(tok)
            continue
        flip = tok.endswith("!")
        name, _, k = tok.rstrip("!").partition("*")
        m = sub.device(name)
        if flip:
            m = replace(m, d=m.s, s=m.d)
        k = int(k or 1)
        out += [replace(m, w=round(m.w / k, 3)) for _ in range(k)]
    return out


def place_row(spec: str, sub: Subckt) -> tuple[list[Placed], int]:
    out: list[Placed] = []
    slot = 1                 # next free gate slot
    prev: Placed | None = None
    force_break = False
    gap = 0
    toks = _expand(spec, sub)
    for k, tok in enumerate(toks):
        if isinstance(tok, str):
            if prev is not None:
                slot = prev.gate_slot + 4
            gap += 2 if tok == "." else 0
            force_break, prev = True, None
            continue
        m = tok
        a, b = _sd(m)
        shared = None
        if prev is not None and not force_break and abs(prev.mos.w - m.w) < 1e-9 \
                and prev.right in (a, b):
            shared = prev.right
        if shared is not None:
            gs = prev.gate_slot + 2
            left, right = shared, (b if a == shared else a)
        else:
            gs = (slot if prev is None else max(slot, prev.gate_slot + 4)) + gap
            gap = 0
            left, right = a, b
            # orient a chain's first device so that what it shares with the next one faces right
            nxt = toks[k + 1] if k + 1 < len(toks) and not isinstance(toks[k + 1], str) else None
            if nxt is not None and abs(nxt.w - m.w) < 1e-9 and a in _sd(nxt) and b not in _sd(nxt):
                left, right = b, a
        p = Placed(m, gs, left, right)
        out.append(p)
        prev, force_break = p, False
        slot = gs + 2
    last = max((p.gate_slot for p in out), default=0)
    return out, last + 1


def place(nrow: str, prow: str, sub: Subckt) -> Placement:
    used = [t.rstrip("!").partition("*")[0] for t in nrow.split() + prow.split()]
    names = [m.name.upper() for m in sub.devices]
    missing = set(names) - {t.upper() for t in used}
    if missing:
        raise kit.KitError(f"{sub.name}: devices not placed: {', '.join(sorted(missing))}")
    pl = Placement()
    for spec in (nrow, prow):
        row, n = place_row(spec, sub)
        for p in row:
            if p.mos.is_p != (spec is prow):
                raise kit.KitError(f"{sub.name}: {p.mos.name} is in the wrong diffusion row")
        pl.devices += row
        pl.n_slots = max(pl.n_slots, n)
    return pl


def device_shapes(pl: Placement, ly: db.Layout) -> list[Shape]:
    """Flattened generator geometry with nets: S/D Metal1 by side, GatPoly to the gate."""
    devgen.generate(devgen.Device(p.mos.kind, p.mos.w) for p in pl.devices)
    # NWell and pSD come from the row frame, as in the kit's cells: the generator's own implant
    # outline pokes past the PMOS band into the VDD tap
    names = {kit.layer(n): n for n in ("Activ", "GatPoly", "Cont", "Metal1")}
    out = []
    for p in pl.devices:
        src = db.Layout()
        src.read(str(devgen.Device(p.mos.kind, p.mos.w).gds))
        top = [c for c in src.each_cell() if c.name == devgen.Device(p.mos.kind, p.mos.w).key][0]
        # Magic places the device by its lower-left corner: centre it on its Activ
        act = top.dbbox_per_layer(src.find_layer(*kit.layer("Activ"))).center()
        t = db.Trans(p.x - g.um(act.x), p.y - g.um(act.y))
        for li in src.layer_indexes():
            info = src.get_info(li)
            lname = names.get((info.layer, info.datatype))
            if lname is None:
                continue        # generator labels: nets are named by the cell's own pins
            for it in top.begin_shapes_rec(li):
                if it.shape().is_text():
                    continue
                dbox = \
                    it.shape().bbox().transformed(it.trans()).to_dtype(src.dbu)
                box = db.Box(g.um(dbox.left), g.um(dbox.bottom), g.um(dbox.right),
                             g.um(dbox.top)).transformed(t)
                net = None
                if lname == "Metal1":
                    net = p.left if box.center().x < p.x else p.right
                elif lname == "GatPoly":
                    net = p.mos.g
                out.append(Shape(lname, box, net))
    return out
