"""A cell built from one routed unit repeated at a fixed pitch (a chain of identical bits).

Opt-in from cells/CELL/layout.py (UNIT = subcircuit name of the repeated instance):

  UNIT            the CDL subcircuit each instance X... is made of
  UNIT_NROW/PROW  the unit's placement (the rows start with '.': the unit's edge columns are
                  shared with its neighbours)
  INSTANCES       the cell's instances of UNIT, left to right
  TRUNKS          net -> routing row: cell-wide Metal2 trunks (unit net names = cell net names)
  LINK            (out, in, row): the unit's net `out` ends on Metal1 at the unit's right edge
                  column, its net `in` at its left edge column, both on `row`; abutting units
                  connect instance k's out to instance k+1's in (the CDL must say so)
  TAIL_NROW/PROW  the cell's other devices, right of the last unit, routed on their own against
                  the last unit's finished geometry; the last unit's `out` reaches it at its left
                  edge column
  TAIL_EXTRA      free slots right of the tail's devices (room for its pins)
  TAIL_TERMS      net -> grid node (L, slot, row; slot < 0 counts from the right end): an extra
                  terminal in the tail (a trunk's pin away from the units' crowded cores)
  UNIT_PASSES     router passes for the unit and the tail

The unit is placed and routed once (against copies of its neighbours' devices on both sides);
its geometry is copied flat into the one top cell at each instance's offset, nets renamed to the
cell's (read from the flattened CDL: device X.M's terminals). Rails, taps, NWell and pSD are drawn
once across the whole width, and each trunk once from its first to its last Via1 drop.
"""
from __future__ import annotations

import klayout.db as db

from .. import kit, netlist, paths
from . import grid as g
from .frame import frame, supply_stubs
from .place import Shape, device_shapes, place
from .route import Fixed, Router, cont_shapes, edge_box, node_box, via_shapes, KIT

SUPPLIES = ("VDD", "VSS")




def _shift(shapes, ds, rename=None):
    dx = ds * g.SLOT
    out = []
    for s in shapes:
        net = s.net if rename is None or s.net is None or s.net in SUPPLIES else rename(s.net)
        out.append(Shape(s.layer, s.box.moved(dx, 0), net))
    return out


def route_shapes(routes) -> list[Shape]:
    from . import _m1_node
    out = []
    for net, r in routes.items():
        for (L, i, j) in r.nodes:
            out.append(Shape(KIT[L], node_box(L, i, j) if L != "M1" else _m1_node(i, j), net))
        for (L, a, b) in r.edges:
            out.append(Shape(KIT[L], edge_box(L, a, b), net))
        for (i, j) in r.conts:
            out += [Shape(ln, b, net) for ln, b in cont_shapes(i, j)]
        for (i, j) in r.vias:
            out += [Shape(ln, b, net) for ln, b in via_shapes(i, j)]
    return out


def _part(pl, sub, ly, pins, extra_terms, n_slots, fence, trunks, neighbours, seed, passes):
    """Place-and-route one part (the unit or the tail) on its own slot range 0..n_slots."""
    from . import _drop_lone_contacts, _terminals
    shapes = device_shapes(pl, ly)
    shapes += supply_stubs(pl, shapes)
    terms = _terminals(pl, shapes + frame(g.slot_x(n_slots)), n_slots + 1)
    shapes = _drop_lone_contacts(shapes, terms, pins)
    terms = {n: t for n, t in terms.items() if len(t) > 1 or n in pins}
    for net, node in extra_terms:
        terms.setdefault(net, []).append({node})
    fixed = Fixed(shapes + frame(g.slot_x(n_slots) + g.X0) + neighbours)
    router = Router(n_slots, fixed, terms, pins, seed=seed, trunks=trunks, fence=fence,
                    trunk_span=(0, n_slots))
    routes = router.run(iterations=passes)
    return shapes, routes


def layout_units(cell: str, mod, sub):
    """Return (per-net shapes, pin points {pin: (slot, row)}, n_slots) of a unit-built cell."""
    unit = netlist.read(paths.cdl(cell), mod.UNIT)
    out_net, in_net, jl = mod.LINK
    trunks = dict(getattr(mod, "TRUNKS", {}))
    passes = getattr(mod, "UNIT_PASSES", 150)
    seed = getattr(mod, "SEED", 1)
    ly = db.Layout()
    ly.dbu = kit.DBU

    upl = place(mod.UNIT_NROW, mod.UNIT_PROW, unit)
    pitch = upl.n_slots + 2            # last diffusion, one free gate column, the shared edge column
    pitch += pitch % 2
    udev = device_shapes(upl, ly)
    udev += supply_stubs(upl, udev)

    tail_names = {m.name for m in sub.devices if "." not in m.name}
    tsub = netlist.Subckt(sub.name, list(sub.pins), [m for m in sub.devices if m.name in tail_names])
    tpl = place(mod.TAIL_NROW, mod.TAIL_PROW, tsub)
    tdev = device_shapes(tpl, ly)
    tdev += supply_stubs(tpl, tdev)
    t_slots = tpl.n_slots + getattr(mod, "TAIL_EXTRA", 0)

    def other(net):
        return "~" + net

    # ---- the unit, against its neighbours' devices (a unit on the left, a unit or the tail right)
    neigh = _shift(udev, -pitch, other) + _shift(udev, pitch, other) + _shift(tdev, pitch, other)
    tnets = {n for m in tsub.devices for n in (m.d, m.g, m.s)}
    # a trunk pin goes on the tail when the tail has the net, else on the last unit
    tterms = {n: (L, i if i >= 0 else t_slots + 1 + i, j)
              for n, (L, i, j) in getattr(mod, "TAIL_TERMS", {}).items()}
    upins = {in_net, out_net} | {n for n in trunks if n in sub.pins and n not in tnets and n not in tterms}
    ushapes, uroutes = _part(upl, unit, ly, upins, [(out_net, ("M1", pitch, jl)), (in_net, ("M1", 0, jl))],
                             pitch, (0, pitch), trunks, neigh, seed, passes)
    ugeo = ushapes + route_shapes(uroutes)

    # ---- instances: unit net -> cell net, from the flattened CDL
    maps = []
    for inst in mod.INSTANCES:
        m = {}
        for d in unit.devices:
            cd = sub.device(f"{inst}.{d.name}")
            for a, b in ((d.d, cd.d), (d.g, cd.g), (d.s, cd.s)):
                if m.setdefault(a, b) != b:
                    raise kit.KitError(f"{cell}: {inst}.{d.name}: {a} is both {m[a]} and {b}")
        maps.append(m)
    for k in range(1, len(maps)):
        if maps[k][in_net] != maps[k - 1][out_net]:
            raise kit.KitError(f"{cell}: {mod.INSTANCES[k]}.{in_net} is not {mod.INSTANCES[k - 1]}.{out_net}")
    last_out = maps[-1][out_net]
    n_units = len(maps)
    t0 = n_units * pitch

    # ---- the tail, against the last unit's finished geometry
    ttrunks = {n: j for n, j in trunks.items() if n in tnets or n in tterms}
    tpins = {p for p in sub.pins if (p in tnets or p in tterms) and p not in SUPPLIES and p != last_out}
    tneigh = _shift(ugeo, -pitch, lambda n: last_out if n == out_net else n if n in trunks else other(n))
    tshapes, troutes = _part(tpl, tsub, ly, tpins, [(last_out, ("M1", 0, jl))] + list(tterms.items()), t_slots, (0, None),
                             ttrunks, tneigh, seed, passes)
    tgeo = tshapes + route_shapes(troutes)

    # ---- compose
    n_slots = t0 + t_slots
    width = g.um(kit.snap_width((g.slot_x(n_slots) + g.X0) / g.NM))
    shapes = list(frame(width))
    pin_at = {}
    for k, m in enumerate(maps):
        shapes += _shift(ugeo, k * pitch, lambda n, m=m: m.get(n, f"{mod.INSTANCES[k]}.{n}"))
        for n, r in uroutes.items():
            if r.pin_at and m.get(n) in sub.pins:
                pin_at[m[n]] = (r.pin_at[0] + k * pitch, r.pin_at[1])
    shapes += _shift(tgeo, t0)
    for n, r in troutes.items():
        if r.pin_at and n in sub.pins:
            pin_at[n] = (r.pin_at[0] + t0, r.pin_at[1])
    # trunks: one Metal2 run per net from its first to its last drop
    for n, j in trunks.items():
        cols = [i + k * pitch for k, m in enumerate(maps) for (i, jj) in uroutes[n].vias if jj == j]
        if n in troutes:
            cols += [i + t0 for (i, jj) in troutes[n].vias if jj == j]
        cols += [i + k * pitch for k, m in enumerate(maps) for (L, i, jj) in uroutes[n].nodes
                 if L == "M2" and jj == j]
        if n in troutes:
            cols += [i + t0 for (L, i, jj) in troutes[n].nodes if L == "M2" and jj == j]
        if cols:
            shapes.append(Shape("Metal2", edge_box("M2", (min(cols), j), (max(cols), j)), n))
    missing = [p for p in sub.pins if p not in SUPPLIES and p not in pin_at]
    if missing:
        raise kit.KitError(f"{cell}: no pin access for {', '.join(missing)}")
    return shapes, pin_at, width
