"""LEF macro from the cell GDS, in the style of the kit's sg13g2_stdcell.lef.

PIN ports are the merged Metal1 polygons touched by each Metal1.text label, plus the Metal1,
Metal2 and Metal3 of the same net reached through Via1 and Via2 (a unit-built cell joins its
copies' pins on Metal3) within PORT_WINDOW of a labelled polygon; every other metal shape (and
all vias) goes to OBS so the router never lands on internal nets.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from . import kit, paths
from .util import write_atomic

USE = {"VDD": "POWER", "VSS": "GROUND"}
# The pin net's own upper metal near its Metal1 is pin geometry: a Via1 on the pin and a Metal2
# stub out of it (OpenROAD's pin access wants ~0.95 um of clear Metal2 from the via) may use it.
# Farther away (a cell-long trunk or strap) it is an obstruction: as pin geometry every track
# crossing of a long run is a candidate access point, and pin access on ucf_lut4_1 took 10 min.
PORT_WINDOW = 1.0   # um around each labelled Metal1 polygon


def _rects(region: db.Region, dbu: float) -> list[tuple[float, ...]]:
    # LEF RECTs: split (Manhattan) polygons into rectangles
    out = []
    for poly in region.decompose_trapezoids_to_region().each():
        b = poly.bbox()
        if poly.area() != b.area():
            raise kit.KitError(f"non-Manhattan Metal1 shape {poly} cannot be written as RECT")
        out.append(tuple(round(v * dbu, 4) for v in (b.left, b.bottom, b.right, b.top)))
    return sorted(out)


def _fmt(v: float) -> str:
    return f"{v:.4f}".rstrip("0").rstrip(".") if v else "0"


def _rect_lines(rects, indent="        ") -> list[str]:
    return [f"{indent}RECT {' '.join(_fmt(v) for v in r)} ;" for r in rects]


def _connected(port: db.Region, m1: db.Region, m2: db.Region, v1: db.Region,
               m3: db.Region | None = None, v2: db.Region | None = None):
    """The pin's whole net on Metal1, Metal2 and Metal3, followed through Via1 and Via2: upper
    metal of the pin's own net is pin geometry the block router may use, not an obstruction in
    front of the pin."""
    m3 = m3 if m3 is not None else db.Region()
    v2 = v2 if v2 is not None else db.Region()
    p1, p2, p3 = port, db.Region(), db.Region()
    while True:
        n2 = m2.interacting(v1.interacting(p1)) + m2.interacting(v2.interacting(p3))
        n2.merge()
        n3 = m3.interacting(v2.interacting(n2))
        n1 = m1.interacting(v1.interacting(n2)) + p1
        n1.merge()
        if n1.count() == p1.count() and n2.count() == p2.count() and n3.count() == p3.count():
            return p1, p2, p3
        p1, p2, p3 = n1, n2, n3


# Metal1 obstruction: exact within OBS_EXACT of a pin, where the block router drops its Via1 and
# needs the true spacing; farther away one blanket between the rail pins. The block routes on
# Metal2 and up, so Metal1 there is never a routing resource; as exact shapes a long cell's
# hundreds of Metal1 rectangles made OpenROAD's pin access slow (ucf_cfgchain_8: 10 min vs 2 min).
OBS_EXACT = 0.5     # um: Metal1 spacing 0.18 plus a Via1 pad reach past it


def _m1_obs(m1: db.Region, pins: db.Region, bnd: db.Box, dbu: float) -> db.Region:
    edge = lambda y: db.Region(db.Box(bnd.left, y, bnd.right, y + 1))
    rails = pins.interacting(edge(bnd.bottom)) + pins.interacting(edge(bnd.top - 1))
    space = round(kit.rule("M1_b") / dbu)
    near = db.Region([q.bbox().enlarged(round(OBS_EXACT / dbu)) for q in (pins - rails).each()])
    band = db.Region(bnd) - rails.sized(space) - near
    far = m1 - pins - near
    # one box per group of far shapes closer than a spacing: the group's own extent, so the blanket
    # reaches no nearer a cell edge (and a neighbour's pin) than the metal it stands for
    blanket = db.Region([far.interacting(db.Region(q)).bbox() for q in far.sized(space).merged().each()]) & band
    return ((m1 - pins) & near) + blanket


def macro(gds: Path, top: str, directions: dict[str, str]) -> str:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise kit.KitError(f"{gds} has no top cell {top}")
    dbu = ly.dbu

    def region(name):
        li = ly.find_layer(*kit.layer(name))
        return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()

    bnd = region("prBoundary").bbox()
    if bnd.empty():
        raise kit.KitError(f"{top}: no prBoundary {kit.layer('prBoundary')}")
    w, h = bnd.width() * dbu, bnd.height() * dbu
    m1 = region("Metal1").merged()

    # labels on Metal1.text -> pin name, location
    labels: dict[str, list[db.Point]] = {}
    li = ly.find_layer(*kit.layer("Metal1.text"))
    if li is not None:
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                labels.setdefault(t.string, []).append(t.position())
            it.next()
    missing = set(directions) - set(labels)
    if missing:
        raise kit.KitError(f"{top}: pins {sorted(missing)} have no Metal1 label")

    lines = [f"MACRO {top}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {top} 0 0 ;",
             f"  SIZE {_fmt(w)} BY {_fmt(h)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    m2 = region("Metal2").merged()
    v1 = region("Via1").merged()
    m3 = region("Metal3").merged()
    v2 = region("Via2").merged()
    pin_m1, pin_m2, pin_m3 = db.Region(), db.Region(), db.Region()
    for name in sorted(labels):
        # a 1-dbu box at the label catches the polygon it sits on (interacting includes touching)
        probe = db.Region([db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1) for p in labels[name]])
        port = m1.interacting(probe)
        if port.is_empty():
            raise kit.KitError(f"{top}: label {name} is not on Metal1")
        win = db.Region([q.bbox().enlarged(round(PORT_WINDOW / dbu)) for q in port.each()])
        port, port2, port3 = (r & win for r in _connected(port, m1, m2, v1, m3, v2))
        port = port + m1.interacting(probe)      # the labelled polygons stay whole
        port.merge()
        pin_m1 += port
        pin_m2 += port2
        pin_m3 += port3
        lines += [f"  PIN {name}", f"    DIRECTION {directions.get(name, 'INOUT')} ;",
                  f"    USE {USE.get(name, 'SIGNAL')} ;"]
        if name in USE:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;", *_rect_lines(_rects(port, dbu))]
        if not port2.is_empty():
            lines += ["      LAYER Metal2 ;", *_rect_lines(_rects(port2, dbu))]
        if not port3.is_empty():
            lines += ["      LAYER Metal3 ;", *_rect_lines(_rects(port3, dbu))]
        lines += ["    END", f"  END {name}"]
    obs = {"Metal1": _m1_obs(m1, pin_m1, bnd, dbu),
           "Metal2": m2 - pin_m2,
           "Via1": v1,
           "Metal3": m3 - pin_m3,
           "Via2": v2}
    obs_lines = []
    for lay, reg in obs.items():
        if not reg.is_empty():
            obs_lines += [f"    LAYER {lay} ;", *_rect_lines(_rects(reg, dbu))]
    if obs_lines:
        lines += ["  OBS", *obs_lines, "  END"]
    lines.append(f"END {top}")
    return "\n".join(lines) + "\n"


def write(gds: Path, top: str, directions: dict[str, str], out: Path | None = None) -> Path:
    out = Path(out) if out else paths.VIEWS / "lef" / f"{top}.lef"
    head = 'VERSION 5.7 ;\nBUSBITCHARS "<>" ;\nDIVIDERCHAR "/" ;\n\n'
    return write_atomic(out, head + macro(gds, top, directions) + "\nEND LIBRARY\n")
