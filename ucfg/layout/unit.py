"""A cell built from one routed unit repeated at a fixed pitch (a chain of identical bits).

Opt-in from cells/CELL/layout.py (UNIT = subcircuit name of the repeated instance):

  UNIT            the CDL subcircuit each instance X... is made of
  UNIT_NROW/PROW  the unit's placement (the rows start with '.': the unit's edge columns are
                  shared with its neighbours and stay empty)
  PITCH           slots from one unit to the next (even; default: the unit's slots + 2)
  INSTANCES       the cell's instances of UNIT, left to right
  TRUNKS          net -> routing row: cell-wide Metal3 runs joining every unit's (and the tail's)
                  pin of that net (unit net names = cell net names)
  LINK            (out, in, row): instance k's net `out` joins instance k+1's net `in` by a short
                  Metal3 run on `row` (the CDL must say so); the last instance's `out` joins the
                  tail's pin of that net
  TAIL_NROW/PROW  the cell's other devices, right of the last unit, routed on their own against
                  the last unit's finished geometry
  TAIL_EXTRA      free slots right of the tail's devices (room for its pins)
  LABEL           pin -> which copy carries a trunk pin's label (instance name or 'tail')
  UNIT_PASSES     router passes for the unit and the tail

The unit is placed and routed once as an ordinary cell (fenced off its edge columns, against
copies of its neighbours' devices), every trunk and link net a pin whose Metal1 access run lies
on that net's row with a free Metal2 strap above it. Its geometry is copied flat into the one top
cell at each instance's offset, nets renamed to the cell's (read from the flattened CDL: device
X.M's terminals). Rails, taps, NWell and pSD are drawn once across the whole width; on each pin
run a Via1 - Metal2 strap - Via2 stack lifts the net to Metal3, where each trunk is one straight
run from its first to its last pin and each link one run from an `out` pin to the next `in` pin.
Nothing of the routed units lies on Metal3, so these runs never meet the units' own wiring.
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


def device_geometry(pl, ly) -> list[Shape]:
    """A placed part's devices with their supply stubs."""
    shapes = device_shapes(pl, ly)
    return shapes + supply_stubs(pl, shapes)


def part_terminals(pl, ly, pins, n_slots):
    """(shapes, terminals) of a part on slots 0..n_slots, ready to route: lone shared contacts
    dropped, nets with one terminal kept only if they are pins."""
    from . import _drop_lone_contacts, _terminals
    shapes = device_geometry(pl, ly)
    terms = _terminals(pl, shapes + frame(g.slot_x(n_slots)), n_slots + 1)
    shapes = _drop_lone_contacts(shapes, terms, pins)
    return shapes, {n: t for n, t in terms.items() if len(t) > 1 or n in pins}


def instance_map(cell, unit, sub, inst) -> dict[str, str]:
    """Unit net -> cell net of instance `inst`, read from the flattened CDL's devices."""
    m = {}
    for d in unit.devices:
        cd = sub.device(f"{inst}.{d.name}")
        for a, b in ((d.d, cd.d), (d.g, cd.g), (d.s, cd.s)):
            if m.setdefault(a, b) != b:
                raise kit.KitError(f"{cell}: {inst}.{d.name}: {a} is both {m[a]} and {b}")
    return m


def _part(pl, sub, ly, pins, pin_rows, n_slots, fence, neighbours, seed, passes):
    """Place-and-route one part (the unit or the tail) on its own slot range 0..n_slots."""
    shapes, terms = part_terminals(pl, ly, pins, n_slots)
    fixed = Fixed(shapes + frame(g.slot_x(n_slots) + g.X0) + neighbours)
    router = Router(n_slots, fixed, terms, pins, seed=seed, fence=fence, pin_rows=pin_rows)
    routes = router.run(iterations=passes)
    return shapes, routes


def _lift(i, j, net) -> tuple[list[Shape], int]:
    """A pin run's stack to Metal3: Via1 on the run's contact column, a Metal2 strap over the two
    contact columns the router kept free around the run, Via2 on the strap's other column.
    Returns the shapes and the Via2 column."""
    a = i if i % 2 == 0 else i + 1           # the run (i, i+1): its contact column
    cols = [x for x in range(i - 1, i + 3) if x % 2 == 0]
    b = cols[0] if cols[1] == a else cols[1]
    out = [Shape(ln, box, net) for ln, box in via_shapes(a, j)]
    out.append(Shape("Metal2", edge_box("M2", (min(a, b), j), (max(a, b), j)), net))
    via = via_shapes(b, j)[0][1]
    out += [Shape("Via2", via, net), Shape("Metal2", node_box("M2", b, j), net),
            Shape("Metal3", node_box("M2", b, j), net)]
    return out, b


def _m3_run(i1, i2, j, net) -> Shape:
    return Shape("Metal3", edge_box("M2", (min(i1, i2), j), (max(i1, i2), j)), net)


def setup(cell: str, mod, subckt: str):
    """What a unit- or tree-built cell starts from: (the repeated part's netlist, trunks,
    router passes, seed, an empty layout)."""
    ly = db.Layout()
    ly.dbu = kit.DBU
    return (netlist.read(paths.cdl(cell), subckt), dict(mod.TRUNKS), getattr(mod, "UNIT_PASSES", 150),
            getattr(mod, "SEED", 1), ly)


def layout_units(cell: str, mod, sub):
    """Return (per-net shapes, pin points {pin: (slot, row)}, width) of a unit-built cell."""
    unit, trunks, passes, seed, ly = setup(cell, mod, mod.UNIT)
    out_net, in_net, jl = mod.LINK
    label = getattr(mod, "LABEL", {})
    rows = list(trunks.values()) + [jl]
    if len(set(rows)) != len(rows):
        raise kit.KitError(f"{cell}: trunk and link rows must differ ({rows})")

    upl = place(mod.UNIT_NROW, mod.UNIT_PROW, unit)
    pitch = getattr(mod, "PITCH", upl.n_slots + 2)
    if pitch % 2 or pitch < upl.n_slots + 2:
        raise kit.KitError(f"{cell}: PITCH {pitch} must be even and >= {upl.n_slots + 2}")
    udev = device_geometry(upl, ly)

    tail_names = {m.name for m in sub.devices if "." not in m.name}
    tsub = netlist.Subckt(sub.name, list(sub.pins), [m for m in sub.devices if m.name in tail_names])
    tpl = place(mod.TAIL_NROW, mod.TAIL_PROW, tsub)
    tdev = device_geometry(tpl, ly)
    t_slots = tpl.n_slots + getattr(mod, "TAIL_EXTRA", 0)

    def other(net):
        return "~" + net

    # ---- instances: unit net -> cell net, from the flattened CDL
    maps = []
    for inst in mod.INSTANCES:
        maps.append(instance_map(cell, unit, sub, inst))
    for k in range(1, len(maps)):
        if maps[k][in_net] != maps[k - 1][out_net]:
            raise kit.KitError(f"{cell}: {mod.INSTANCES[k]}.{in_net} is not {mod.INSTANCES[k - 1]}.{out_net}")
    last_out = maps[-1][out_net]
    n_units = len(maps)
    t0 = n_units * pitch

    # ---- the unit, against its neighbours' devices (a unit on the left, a unit or the tail right)
    neigh = _shift(udev, -pitch, other) + _shift(udev, pitch, other) + _shift(tdev, pitch, other)
    # the link runs from bit k's `out` (right half) to bit k+1's `in` (left half): never overlapping
    upins = {in_net: (jl, 0, pitch // 2 - 2), out_net: (jl, pitch // 2, pitch)} | {n: j for n, j in trunks.items() if any(n in (d.d, d.g, d.s) for d in unit.devices)}
    ushapes, uroutes = _part(upl, unit, ly, set(upins), upins, pitch, (0, pitch), neigh, seed, passes)
    ugeo = ushapes + route_shapes(uroutes)

    # ---- the tail, against the last unit's finished geometry
    tnets = {n for m in tsub.devices for n in (m.d, m.g, m.s)}
    tpins = {p: None for p in tnets if p in sub.pins and p not in SUPPLIES}
    tpins |= {n: j for n, j in trunks.items() if n in tnets}
    tpins[last_out] = jl
    tneigh = _shift(ugeo, -pitch, other)
    tshapes, troutes = _part(tpl, tsub, ly, set(tpins), {n: j for n, j in tpins.items() if j is not None},
                             t_slots, (0, None), tneigh, seed, passes)
    tgeo = tshapes + route_shapes(troutes)

    # ---- compose
    n_slots = t0 + t_slots
    width = g.um(kit.snap_width((g.slot_x(n_slots) + g.X0) / g.NM))
    shapes = list(frame(width))
    pin_at = {}
    at = {}                    # (cell net, copy) -> Via2 column of its lifted pin
    names = list(mod.INSTANCES) + ["tail"]
    for k, m in enumerate(maps):
        off = k * pitch
        shapes += _shift(ugeo, off, lambda n, m=m, k=k: m.get(n, f"{mod.INSTANCES[k]}.{n}"))
        for n, j in upins.items():
            if k == 0 and n == in_net:
                continue           # the cell's input: a Metal1 pin, nothing to join
            i, jj = uroutes[n].pin_at
            lift, b = _lift(i + off, jj, m[n])
            shapes += lift
            at[(m[n], names[k])] = (b, jj)
        for n, r in uroutes.items():
            cn = m.get(n)
            if r.pin_at and cn in sub.pins and (cn not in trunks or label.get(cn) == names[k]):
                pin_at.setdefault(cn, (r.pin_at[0] + off, r.pin_at[1]))
    shapes += _shift(tgeo, t0)
    for n, j in tpins.items():
        i, jj = troutes[n].pin_at
        if j is not None:
            lift, b = _lift(i + t0, jj, n)
            shapes += lift
            at[(n, "tail")] = (b, jj)
        if n in sub.pins and n != last_out and (n not in trunks or label.get(n, "tail") == "tail"):
            pin_at[n] = (i + t0, jj)
    # trunks: one Metal3 run per net from its first to its last lifted pin
    for n, j in trunks.items():
        cols = [b for (net, _), (b, jj) in at.items() if net == n]
        shapes.append(_m3_run(min(cols), max(cols), j, n))
    # links: out of copy k to in of copy k+1 (the tail for the last)
    for k in range(n_units):
        net = maps[k][out_net]
        a = at[(net, names[k])][0]
        b = at[(net, names[k + 1])][0]
        shapes.append(_m3_run(a, b, jl, net))
    missing = [p for p in sub.pins if p not in SUPPLIES and p not in pin_at]
    if missing:
        raise kit.KitError(f"{cell}: no pin access for {', '.join(missing)}")
    return shapes, pin_at, width
