"""The row frame every cell shares with sg13g2_stdcell: rails with built-in taps, NWell, pSD, outline."""
from __future__ import annotations

import klayout.db as db

from .. import kit
from . import grid as g
from .place import Shape


def frame(width: int) -> list[Shape]:
    um = g.um
    h = um(kit.ROW_H)
    rail = um(kit.RAIL_W) // 2
    tap = um(kit.TAP_H) // 2
    out = [
        Shape("Metal1", db.Box(0, -rail, width, rail), "VSS"),
        Shape("Metal1", db.Box(0, h - rail, width, h + rail), "VDD"),
        # substrate tie (p+, under pSD) and well tie (n+: nSD is never drawn) over the full width
        Shape("Activ", db.Box(0, -tap, width, tap), None),
        Shape("Activ", db.Box(0, h - tap, width, h + tap), None),
        Shape("pSD", db.Box(-um(kit.PSD_EXT), -um(kit.TAP_PSD), width + um(kit.PSD_EXT), um(kit.TAP_PSD)), None),
        Shape("pSD", db.Box(-um(kit.PSD_EXT), um(kit.PSD_Y0), width + um(kit.PSD_EXT), um(kit.PSD_Y1)), None),
        Shape("NWell", db.Box(-um(kit.NWELL_EXT), um(kit.NWELL_Y0), width + um(kit.NWELL_EXT),
                              um(kit.NWELL_Y1)), None),
    ]
    c = g.CONT // 2
    x = um(kit.CONT_PITCH) // 2
    while x + c <= width:
        for y in (0, h):
            out.append(Shape("Cont", db.Box(x - c, y - c, x + c, y + c), None))
        x += um(kit.CONT_PITCH)
    return out


def boundary(width: int) -> db.Box:
    return db.Box(0, 0, width, g.um(kit.ROW_H))


def rail_stub(slot: int, pad: db.Box, net: str) -> Shape:
    """Source on a supply: a Metal1 strap from the contact column into the rail."""
    h = g.um(kit.ROW_H)
    x0, x1 = pad.left, pad.right
    if net == "VSS":
        return Shape("Metal1", db.Box(x0, 0, x1, pad.center().y), net)
    return Shape("Metal1", db.Box(x0, pad.center().y, x1, h), net)


def supply_stubs(pl, shapes):
    """A Metal1 stub from each device's supply-side source/drain pad to its rail."""
    out = []
    for p in pl.devices:
        for slot, net in ((p.gate_slot - 1, p.left), (p.gate_slot + 1, p.right)):
            if net in ("VDD", "VSS"):
                x = g.slot_x(slot)
                pad = max((s.box for s in shapes if s.layer == "Metal1" and s.net == net
                           and s.box.left < x < s.box.right and abs(s.box.center().y - p.y) < 600),
                          key=lambda b: b.height())
                out.append(rail_stub(slot, pad, net))
    return out
