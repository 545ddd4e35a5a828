"""Cell layout: place generator transistors, route them, draw the frame, write the GDS.

Each cell's placement is data in cells/CELL/layout.py (NROW, PROW: device names left to right);
everything else here is generic.
"""
from __future__ import annotations

import hashlib
import importlib.util
import os
from pathlib import Path

import klayout.db as db

from .. import kit, netlist, paths
from . import grid as g
from .frame import boundary, frame, supply_stubs
from .place import Shape, device_shapes, place
from .route import Fixed, Router, cont_shapes, edge_box, node_box, via_shapes, KIT

SUPPLIES = ("VDD", "VSS")
CLOSE = {"Metal1": 90, "GatPoly": 90, "Metal2": 105}   # half the min space: fills same-net notches


def spec(cell: str):
    f = paths.cell_dir(cell) / "layout.py"
    if not f.exists():
        raise kit.KitError(f"{cell}: no layout data ({f.relative_to(paths.REPO)})")
    s = importlib.util.spec_from_file_location(f"ucfg_cell_{cell}", f)
    mod = importlib.util.module_from_spec(s)
    s.loader.exec_module(mod)
    return mod


def pin_directions(cell: str) -> dict[str, str]:
    sub = netlist.read(paths.cdl(cell), cell)
    # an output is a source/drain node with a path to a rail through one device; a transmission
    # gate's data terminal sees only other signal nodes
    driven = {x for m in sub.devices for x, y in ((m.d, m.s), (m.s, m.d)) if y in SUPPLIES}
    return {p: "INOUT" if p in SUPPLIES else ("OUTPUT" if p in driven else "INPUT") for p in sub.pins}


def _terminals(pl, shapes: list[Shape], n_nodes_x: int):
    """Grid nodes that touch each net's device geometry, grouped per device terminal."""
    groups: dict[str, list[set]] = {}
    for p in pl.devices:
        # this device's own contact pads only: the other row may use the same net in this column
        pads = db.Region([s.box for s in shapes if s.layer == "Metal1" and s.box.contains(db.Point(s.box.center().x, p.y))
                          and abs(s.box.center().x - p.x) < 2 * g.SLOT])
        for slot, net in ((p.gate_slot - 1, p.left), (p.gate_slot + 1, p.right)):
            if net in SUPPLIES:
                continue
            mine = db.Region([s.box for s in shapes if s.layer == "Metal1" and s.net == net]) & pads
            gr = {("M1", slot, j) for j in range(len(g.ROWS))
                  if not (db.Region(node_box("M1", slot, j)) & mine).is_empty()}
            if not gr:
                raise kit.KitError(f"{p.mos.name}: terminal {net} reaches no routing row")
            groups.setdefault(net, []).append(gr)
        gate = [s.box for s in shapes if s.layer == "GatPoly" and s.box.center().x == p.x
                and s.net == p.mos.g and s.box.contains(db.Point(p.x, p.y))]
        gr = {("PO", p.gate_slot, j) for j in range(len(g.ROWS))
              if any(b.contains(node_box("PO", p.gate_slot, j).p1) and b.contains(node_box("PO", p.gate_slot, j).p2)
                     for b in gate)}
        groups.setdefault(p.mos.g, []).append(gr)
    merged = {}
    for net, grs in groups.items():
        out: list[set] = []
        for gr in grs:
            for o in [o for o in out if o & gr]:
                gr |= o
                out.remove(o)
            out.append(gr)
        merged[net] = out
    return merged


def _drop_lone_contacts(shapes, terms, pins):
    """A diffusion shared by two devices and wired to nothing else needs no contact: its Metal1
    island would be below Metal1 min area, and it only adds capacitance."""
    lone = {n for n, t in terms.items() if len(t) == 1 and n not in pins
            and all(node[0] == "M1" for node in t[0])}
    pads = db.Region([s.box for s in shapes if s.layer == "Metal1" and s.net in lone])
    return [s for s in shapes if not ((s.layer == "Metal1" and s.net in lone) or
            (s.layer == "Cont" and not pads.interacting(db.Region(s.box)).is_empty()))]


def layout(cell: str):
    """Return (klayout Layout, top Cell) for the cell, routed."""
    mod = spec(cell)
    sub = netlist.read(paths.cdl(cell), cell)
    if hasattr(mod, "TREE"):
        from .tree import layout_tree
        return _layout_units(cell, mod, sub, layout_tree)
    if hasattr(mod, "UNIT"):
        return _layout_units(cell, mod, sub)
    pl = place(mod.NROW, mod.PROW, sub)
    width = g.um(kit.snap_width((g.slot_x(pl.n_slots) + g.X0) / g.NM))

    ly = db.Layout()
    ly.dbu = kit.DBU
    top = ly.create_cell(cell)
    shapes = device_shapes(pl, ly) + frame(width)
    shapes += supply_stubs(pl, shapes)
    terms = _terminals(pl, shapes, pl.n_slots + 1)
    pins = {p for p in sub.pins if p not in SUPPLIES}
    shapes = _drop_lone_contacts(shapes, terms, pins)
    terms = {n: t for n, t in terms.items() if len(t) > 1 or n in pins}
    router = Router(pl.n_slots, Fixed(shapes), terms, pins, seed=getattr(mod, "SEED", 1),
                    trunks=getattr(mod, "TRUNKS", None), pin_escape=getattr(mod, "PIN_ESCAPE", False))
    routes = router.run(iterations=getattr(mod, "PASSES", 150), windows=getattr(mod, "WINDOWS", 1))

    # ------------------------------------------------------------ draw
    per_net: dict[tuple[str, str | None], db.Region] = {}

    def add(layer, box, net):
        per_net.setdefault((layer, net), db.Region()).insert(box)

    for s in shapes:
        add(s.layer, s.box, s.net)
    for net, r in routes.items():
        for (L, i, j) in r.nodes:
            add(KIT[L], node_box(L, i, j) if L != "M1" else _m1_node(i, j), net)
        for (L, a, b) in r.edges:
            add(KIT[L], edge_box(L, a, b), net)
        for (i, j) in r.conts:
            for lname, box in cont_shapes(i, j):
                add(lname, box, net)
        for (i, j) in r.vias:
            for lname, box in via_shapes(i, j):
                add(lname, box, net)
    _draw(ly, top, per_net, width)
    _pins(ly, top, sub, routes, per_net, width)
    return ly, top


def _layout_units(cell, mod, sub, build=None):
    """A cell made of one routed unit repeated (see unit.py, tree.py): the same drawing as layout()."""
    from .unit import layout_units
    shapes, pin_at, width = (build or layout_units)(cell, mod, sub)
    ly = db.Layout()
    ly.dbu = kit.DBU
    top = ly.create_cell(cell)
    per_net: dict[tuple[str, str | None], db.Region] = {}
    for s in shapes:
        per_net.setdefault((s.layer, s.net), db.Region()).insert(s.box)
    _draw(ly, top, per_net, width)
    routes = {p: type("R", (), {"pin_at": at}) for p, at in pin_at.items()}
    _pins(ly, top, sub, routes, per_net, width)
    return ly, top


def _draw(ly, top, per_net, width):
    """Merge each net's shapes (closing notches a net leaves between its own wires), then the layers."""
    final: dict[str, db.Region] = {}
    for (lname, net), reg in per_net.items():
        reg = reg.merged()
        if net is not None and lname in CLOSE:
            reg = reg.sized(CLOSE[lname]).sized(-CLOSE[lname])
        final.setdefault(lname, db.Region()).insert(reg)
    final["Metal1"] = _min_area(final["Metal1"].merged())
    for lname, reg in final.items():
        top.shapes(ly.layer(*kit.layer(lname))).insert(reg.merged())
    top.shapes(ly.layer(*kit.layer("prBoundary"))).insert(boundary(width))


def _min_area(m1: db.Region) -> db.Region:
    """Stretch Metal1 islands below M1.d (a pad reached only by a via) along y where there is room."""
    amin = kit.rule("M1_d") * g.NM * g.NM
    space = g.spacing()["Metal1"]
    out = db.Region()
    for poly in m1.each():
        if poly.area() >= amin:
            out.insert(poly)
            continue
        bb = poly.bbox()
        need = -(-int(amin - poly.area()) // bb.width() // 10) * 10 + 10   # 10 nm steps keep halves on the 5 nm grid
        others = m1 - db.Region(poly)
        # the island's whole bounding box plus the stretch: a stepped pad would leave notches
        for grow in (db.Box(bb.left, bb.bottom - need, bb.right, bb.top),
                     db.Box(bb.left, bb.bottom, bb.right, bb.top + need),
                     db.Box(bb.left, bb.bottom - need // 2, bb.right, bb.top + need // 2)):
            if (db.Region(grow).sized(space - 1) & others).is_empty():
                out.insert(poly)
                out.insert(grow)
                break
        else:
            raise kit.KitError(f"Metal1 island at {bb} is below M1.d and cannot grow")
    return out.merged()


def _m1_node(i, j):
    w = g.M1_W
    x, y = g.slot_x(i), g.ROWS[j]
    return db.Box(x - w // 2, y - w // 2, x + w - w // 2, y + w - w // 2)


def _pins(ly, top, sub, routes, per_net, width):
    pin_l = ly.layer(*kit.layer("Metal1.pin"))
    txt_l = ly.layer(*kit.layer("Metal1.text"))
    m1_all = db.Region(top.begin_shapes_rec(ly.layer(*kit.layer("Metal1")))).merged()
    h = g.um(kit.ROW_H)
    for p in sub.pins:
        if p in SUPPLIES:
            at = db.Point(width // 2, 0 if p == "VSS" else h)
        else:
            i, j = routes[p].pin_at        # every signal pin is given an access run
            at = db.Point(g.slot_x(i), g.ROWS[j])
        shape = m1_all.interacting(db.Region(db.Box(at, at).enlarged(1, 1)))
        top.shapes(pin_l).insert(shape)
        top.shapes(txt_l).insert(db.Text(p, db.Trans(at)))


def _digest(cell: str) -> str:
    """Everything the drawing depends on: the cell's sources, the generator, the kit's rules."""
    h = hashlib.sha256()
    here = Path(__file__).resolve().parent
    files = sorted(paths.cell_dir(cell).glob("*.*")) + sorted(here.glob("*.py")) + \
        [here.parent / n for n in ("devices.py", "netlist.py", "kit.py")] + \
        [kit.pdk_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"]
    for f in files:
        if f.suffix in (".py", ".cdl", ".json"):
            h.update(f.name.encode() + f.read_bytes())
    return h.hexdigest()[:16]


def build_gds(cell: str, force: bool = False):
    """Write build/CELL/CELL.gds (top cell CELL) atomically and return its path.

    Routing a large cell takes minutes, so an existing GDS made from identical inputs is kept
    (build/CELL/CELL.gds.digest); sign-off always runs on whatever is there."""
    paths.check_cell(cell)
    out = paths.gds(cell)
    stamp = out.with_name(out.name + ".digest")
    digest = _digest(cell)
    if not force and out.is_file() and stamp.is_file() and stamp.read_text() == digest:
        return out
    ly, top = layout(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.stem + ".tmp.gds")
    ly.write(str(tmp))
    os.replace(tmp, out)
    stamp.write_text(digest)
    return out
