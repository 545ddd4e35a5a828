"""A cell built as a two-stage tree: one routed block copied flat (some copies mirrored) on both
sides of a centre part that takes the blocks' outputs (ucf_lut4_1: four 4:1 blocks, one 4:1).

Opt-in from cells/CELL/layout.py (TREE = subcircuit name of the block):

  TREE            the CDL subcircuit each block instance X... is made of
  UNIT_NROW/PROW  the block's placement (rows start with '.': edge columns are shared)
  TAIL_NROW/PROW  the centre part's placement (the cell's devices outside the blocks)
  ORDER           left to right: (instance, 'far' | 'near', mirrored) for blocks, 'TAIL' once
  TRUNKS          block net -> routing row: cell-wide Metal2 trunks (one net for every block)
  OUT             (net, M1 row, M2 row): the block's output. A 'near' block (next to the centre)
                  hands it over on Metal1 at its edge column; a 'far' block leaves on Metal2 at
                  its edge column, and the output runs over the near block (which keeps that
                  Metal2 row free) to the centre part's edge column
  TAIL_EXTRA      free slots in the centre part right of its devices
  UNIT_PASSES, SEED, TAIL_SEED (router passes and restart orders; SEED may be per variant)

Each variant of the block ('far', 'near') is placed and routed once; its geometry is copied at
each instance's offset (mirrored about the block's centre where asked), nets renamed from the
flattened CDL. The centre part is routed last, against the trunks passing over it. Trunks and
the far outputs are drawn after routing as straight Metal2 runs. Rails, taps and wells once.
"""
from __future__ import annotations

import klayout.db as db

from .. import kit, netlist
from . import grid as g
from .frame import frame
from .place import Shape, place
from .route import Fixed, Router, edge_box
from .unit import SUPPLIES, _shift, device_geometry, instance_map, part_terminals, route_shapes, setup


def _mirror(shapes, n_slots, rename=None):
    """Mirror about the centre of slots 0..n_slots (slot i -> n_slots - i)."""
    axis = g.slot_x(0) + g.slot_x(n_slots)
    out = []
    for s in shapes:
        b = s.box
        net = s.net if rename is None or s.net is None or s.net in SUPPLIES else rename(s.net)
        out.append(Shape(s.layer, db.Box(axis - b.right, b.bottom, axis - b.left, b.top), net))
    return out


def _route(pl, sub, ly, pins, terms_extra, n_slots, trunks, blocked, neighbours, seed, passes):
    """Place-and-route one part on slots 0..n_slots; blocked: M2 node -> owner, held before routing."""
    shapes, terms = part_terminals(pl, ly, pins, n_slots)
    for net, node in terms_extra:
        terms.setdefault(net, []).append({node})
    fixed = Fixed(shapes + frame(g.slot_x(n_slots) + g.X0) + neighbours)
    router = Router(n_slots, fixed, terms, pins, seed=seed, trunks=trunks, fence=(0, n_slots),
                    trunk_span=(0, n_slots))
    for node, owner in blocked.items():
        router.reserved.setdefault(node, owner)
    routes = router.run(iterations=passes)
    return shapes, routes


def layout_tree(cell: str, mod, sub):
    """Return (per-net shapes, pin points {pin: (slot, row)}, width) of a tree-built cell."""
    unit, trunks, passes, seed, ly = setup(cell, mod, mod.TREE)
    out_net, jl, jc = mod.OUT

    upl = place(mod.UNIT_NROW, mod.UNIT_PROW, unit)
    pitch = upl.n_slots + 2
    pitch += pitch % 2
    udev = device_geometry(upl, ly)

    blocks = [o for o in mod.ORDER if o != "TAIL"]
    prefixes = tuple(f"{inst}." for inst, _, _ in blocks)
    tsub = netlist.Subckt(sub.name, list(sub.pins), [m for m in sub.devices if not m.name.startswith(prefixes)])
    tpl = place(mod.TAIL_NROW, mod.TAIL_PROW, tsub)
    tdev = device_geometry(tpl, ly)
    t_slots = tpl.n_slots + getattr(mod, "TAIL_EXTRA", 0)
    t_slots += t_slots % 2

    def other(net):
        return "~" + net

    # ---- the block's two variants, against neighbour devices on both sides
    neigh = _shift(udev, -pitch, other) + _shift(udev, pitch, other) + _shift(tdev, pitch, other) \
        + _shift(_mirror(tdev, t_slots), pitch, other)
    upins = {n for n in unit.pins if n not in SUPPLIES and n != out_net}
    inst_out = {}
    variants = {}
    # the output row is free for a far block's output everywhere but its own last stretch
    xs = [p.gate_slot for p in upl.devices if out_net in (p.left, p.right)]
    for kind in sorted({k for _, k, _ in blocks}):
        row_c = {("M2", i, jc): "~" + out_net for i in range(0, pitch + 1)}
        if kind == "far":
            for i in range(min(xs) - 1, pitch + 1):
                row_c[("M2", i, jc)] = out_net
            extra = [(out_net, ("M2", pitch, jc))]
        else:
            extra = [(out_net, ("M1", pitch, jl))]
        s, r = _route(upl, unit, ly, upins, extra, pitch, trunks, row_c, neigh,
                      seed[kind] if isinstance(seed, dict) else seed, passes)
        _check_vias(cell, kind, r)
        variants[kind] = (s + route_shapes(r) + _drop_pads(r, trunks), r)

    # ---- block instances: block net -> cell net, from the flattened CDL
    maps = {}
    for inst, _, _ in blocks:
        m = maps[inst] = instance_map(cell, unit, sub, inst)
        inst_out[inst] = m[out_net]
    cell_trunks = {}
    for n, j in trunks.items():
        names = {maps[i][n] for i, _, _ in blocks}
        if len(names) != 1:
            raise kit.KitError(f"{cell}: trunk {n} is not one net ({', '.join(sorted(names))})")
        cell_trunks[names.pop()] = j

    # ---- offsets, left to right
    at, x = [], 0
    for o in mod.ORDER:
        at.append(x)
        x += t_slots if o == "TAIL" else pitch
    n_slots = x
    k_tail = mod.ORDER.index("TAIL")
    t0 = at[k_tail]

    # ---- the centre part: outputs arrive at its edge columns, the trunks pass over it
    extra = []
    for k, o in enumerate(mod.ORDER):
        if o == "TAIL":
            continue
        inst, kind, _ = o
        side = 0 if k < k_tail else t_slots
        extra.append((inst_out[inst], ("M2", side, jc) if kind == "far" else ("M1", side, jl)))
    blocked = {("M2", i, j): "~" + n for n, j in cell_trunks.items() for i in range(t_slots + 1)}
    tnets = {n for m in tsub.devices for n in (m.d, m.g, m.s)}
    tpins = {p for p in sub.pins if p in tnets and p not in SUPPLIES}

    def geo(k):
        inst, kind, mir = mod.ORDER[k]
        s = variants[kind][0]
        return _mirror(s, pitch) if mir else s

    tneigh = []
    for k in (k_tail - 1, k_tail + 1):
        if 0 <= k < len(mod.ORDER):
            # the neighbour's output is the centre part's own net; all else is foreign
            m, inst = maps[mod.ORDER[k][0]], mod.ORDER[k][0]
            tneigh += _shift(geo(k), at[k] - t0, lambda n, m=m, inst=inst: m[n] if n == out_net else f"~{inst}.{n}")
    tshapes, troutes = _route(tpl, tsub, ly, tpins, extra, t_slots, None, blocked, tneigh,
                              getattr(mod, "TAIL_SEED", 1), passes)
    _check_vias(cell, "centre", troutes)

    # ---- compose
    width = g.um(kit.snap_width((g.slot_x(n_slots) + g.X0) / g.NM))
    shapes = list(frame(width))
    pin_at = {}
    trunk_cols = {n: [] for n in cell_trunks}
    for k, o in enumerate(mod.ORDER):
        if o == "TAIL":
            shapes += _shift(tshapes + route_shapes(troutes), t0)
            for n, r in troutes.items():
                if r.pin_at and n in sub.pins:
                    pin_at[n] = (r.pin_at[0] + t0, r.pin_at[1])
            continue
        inst, kind, mir = o
        m = maps[inst]
        rename = lambda n, m=m, inst=inst: m.get(n, f"{inst}.{n}")   # noqa: E731
        s, routes = variants[kind]
        s = _mirror(s, pitch) if mir else s
        shapes += _shift(s, at[k], rename)

        def col(i, mir=mir, k=k):
            return at[k] + (pitch - i if mir else i)
        for n, r in routes.items():
            if r.pin_at and m.get(n) in sub.pins:
                i = r.pin_at[0] + 1 if mir else r.pin_at[0]      # the run's left end, mirrored
                pin_at[m[n]] = (col(i), r.pin_at[1])
            if n in trunks:
                # the trunk as routed, already cut back to its outermost drops
                trunk_cols[m[n]] += [col(i) for (L, i, j) in r.nodes if L == "M2" and j == trunks[n]]
        if kind == "far":
            # out of the far block's edge column, over the near block, into the centre part's
            a = col(pitch)
            b = t0 if k < k_tail else t0 + t_slots
            shapes.append(Shape("Metal2", edge_box("M2", (min(a, b), jc), (max(a, b), jc)), m[out_net]))
    for n, j in cell_trunks.items():
        cols = trunk_cols[n]
        if cols:
            shapes.append(Shape("Metal2", edge_box("M2", (min(cols), j), (max(cols), j)), n))
    missing = [p for p in sub.pins if p not in SUPPLIES and p not in pin_at]
    if missing:
        raise kit.KitError(f"{cell}: no pin access for {', '.join(missing)}")
    return shapes, pin_at, width



def _drop_pads(routes, trunks) -> list[Shape]:
    """A trunk's Via1 drop straight on a gate contact leaves a Metal1 pad below M1.d, hemmed in
    above and below by the next rows' wires, so widen it along the row instead: the router keeps
    other nets off the x-neighbour nodes, and the widened pad still clears a wire two slots away."""
    amin = kit.rule("M1_d") * g.NM * g.NM
    w = -(-int(amin) // g.M1_PAD // 20) * 20
    out = []
    for n, j in trunks.items():
        for (i, jj) in routes[n].vias:
            if jj == j:
                x, y = g.slot_x(i), g.ROWS[j]
                out.append(Shape("Metal1", db.Box(x - w // 2, y - g.M1_PAD // 2, x + w // 2, y + g.M1_PAD - g.M1_PAD // 2), n))
    return out


def _check_vias(cell, part, routes):
    """Two drops of one trunk may land on neighbouring slots, which the router does not see as a
    conflict (one net) but V1.b does: refuse the routing (another SEED) rather than draw it."""
    vias = sorted((i, j) for r in routes.values() for (i, j) in r.vias)
    close = [(a, b) for a in vias for b in vias if a < b and a[1] == b[1] and b[0] - a[0] < 2]
    if close:
        raise kit.KitError(f"{cell}: {part}: Via1 on neighbouring slots {close} (V1.b): try another SEED")
