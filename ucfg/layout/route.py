"""A small maze router on the cell grid: GatPoly, Metal1 and Metal2 (Metal2 costs most).

Every node and edge is first checked once against the fixed geometry (generator devices, rails,
taps) by the kit's spacing values; while routing, nets only need the x-neighbour halo on Metal1
and GatPoly (see grid.py). Nets are routed one by one as Steiner trees grown by Dijkstra; when a
net fails, the order is reshuffled and everything is routed again.
"""
from __future__ import annotations

import heapq
import random
import sys
from dataclasses import dataclass, field

import klayout.db as db

from .. import kit
from . import grid as g
from .place import Shape

LAYERS = ("PO", "M1", "M2")
KIT = {"PO": "GatPoly", "M1": "Metal1", "M2": "Metal2"}
COST = {"PO": 3, "M1": 1, "M2": 4}
CONT_COST, VIA_COST = 300, 500
HALO = {"PO", "M1"}
WINDOW = 8         # slots beyond a net's terminals that a path may use
BLOCKED = "#"
EMPTY = frozenset()
INF = float("inf")
PRES_MAX = 1e4     # beyond this the history term does the negotiating
RIPALL = 10        # every RIPALL-th pass rips up every net of the negotiation
PRES_GROW = 1.15   # present-congestion factor growth per pass
BIN = 4000         # nm: x bins of the fixed geometry (any checked box plus its spacing is narrower)


def _box(cx, cy, w, h) -> db.Box:
    return db.Box(cx - w // 2, cy - h // 2, cx + w - w // 2, cy + h - h // 2)


def node_box(L, i, j) -> db.Box:
    x, y = g.slot_x(i), g.ROWS[j]
    if L == "M1":
        return _box(x, y, g.M1_W, g.M1_PAD)
    if L == "PO":
        return _box(x, y, g.PO_W, g.PO_W)
    return _box(x, y, g.M2_PAD, g.M2_W)


def wire_width(L):
    return {"PO": g.PO_W, "M1": g.M1_W, "M2": g.M2_W}[L]


def edge_box(L, a, b) -> db.Box:
    (i1, j1), (i2, j2) = sorted([a, b])
    w = wire_width(L)
    x1, x2, y1, y2 = g.slot_x(i1), g.slot_x(i2), g.ROWS[j1], g.ROWS[j2]
    return db.Box(x1 - w // 2, y1 - w // 2, x2 + w - w // 2, y2 + w - w // 2)


def cont_shapes(i, j):
    x, y = g.slot_x(i), g.ROWS[j]
    return [("GatPoly", _box(x, y, g.PO_HEAD, g.PO_HEAD)), ("Cont", _box(x, y, g.CONT, g.CONT)),
            ("Metal1", _box(x, y, g.M1_W, g.M1_PAD))]


def via_shapes(i, j):
    x, y = g.slot_x(i), g.ROWS[j]
    return [("Via1", _box(x, y, g.VIA, g.VIA)), ("Metal1", _box(x, y, g.M1_W, g.M1_PAD)),
            ("Metal2", _box(x, y, g.M2_PAD, g.M2_W))]


class Fixed:
    """Static legality of shapes against the fixed geometry."""

    def __init__(self, shapes: list[Shape]):
        self.sp = g.spacing()
        self.by_layer: dict[str, dict[str | None, db.Region]] = {}
        for s in shapes:
            self.by_layer.setdefault(s.layer, {}).setdefault(s.net, db.Region()).insert(s.box)
        self.activ = db.Region()
        for r in self.by_layer.get("Activ", {}).values():
            self.activ += r
        self.activ.merge()
        self.gates = self.by_layer.get("GatPoly", {})
        self.cache: dict = {}
        # the same shapes in x bins: a check looks only at the bins it overlaps (long cells)
        self.bins: dict[tuple[str, int], dict[str | None, db.Region]] = {}
        for s in shapes:
            for b in range(s.box.left // BIN - 1, s.box.right // BIN + 2):
                self.bins.setdefault((s.layer, b), {}).setdefault(s.net, db.Region()).insert(s.box)

    def _near(self, layer: str, box: db.Box) -> dict:
        """Per-net shapes on layer in the bins around box (all of them within BIN of it)."""
        b0, b1 = box.left // BIN, box.right // BIN
        if b0 == b1:
            return self.bins.get((layer, b0), {})
        return self.by_layer.get(layer, {})

    def owner(self, layer: str, box: db.Box) -> str | None:
        """Net whose fixed shape this box overlaps on layer, '#' if two nets or a clash."""
        own = None
        reg = db.Region(box)
        near = reg.sized(self.sp[layer] - 1)
        for net, r in self._near(layer, near.bbox()).items():
            if not (near & r).is_empty():
                if net is None or (own is not None and own != net):
                    return BLOCKED
                own = net
        return own

    def activ_near(self, box: db.Box) -> db.Region:
        b = box.center().x // BIN
        if (b, "activ") not in self.cache:
            self.cache[(b, "activ")] = self.activ & db.Region(db.Box((b - 1) * BIN, -10**6, (b + 2) * BIN, 10**7))
        return self.cache[(b, "activ")]

    def legal(self, layer: str, box: db.Box, net: str) -> bool:
        key = (layer, box.left, box.bottom, box.right, box.top, net)
        if key not in self.cache:
            self.cache[key] = self._legal(layer, box, net)
        return self.cache[key]

    def _legal(self, layer, box, net) -> bool:
        own = self.owner(layer, box)
        if own == BLOCKED or (own is not None and own != net):
            return False
        if layer == "GatPoly":
            rest = db.Region(box) - self.gates.get(net, db.Region())
            if not (rest.sized(self.sp["GatPoly-Activ"] - 1) & self.activ_near(box)).is_empty():
                return False
        return True


@dataclass
class Route:
    nodes: set = field(default_factory=set)      # (L, i, j)
    edges: set = field(default_factory=set)      # (L, (i,j), (i,j))
    conts: set = field(default_factory=set)      # (i, j)
    vias: set = field(default_factory=set)
    keep: set = field(default_factory=set)       # Metal2 held free above a pin: reserved, not drawn
    pin_at: tuple | None = None                  # (i, j) of the pin's access run centre


class Router:
    """PathFinder-style negotiated routing: nets may overlap while costs rise, until none do."""

    def __init__(self, n_slots: int, fixed: Fixed, terminals: dict[str, list[set]],
                 pin_nets: set[str], seed: int = 1, trunks: dict[str, int] | None = None,
                 fence: tuple | None = None, trunk_span: tuple | None = None,
                 pin_escape: bool = False,
                 pin_rows: dict[str, int | tuple] | None = None):
        self.nx, self.ny = n_slots + 1, len(g.ROWS)
        # pin_escape: a pin's free Metal2 also leaves its access run along Metal2 (see _escapes)
        self.pin_escape = pin_escape
        # pin_rows {net: row or (row, lo, hi)}: the pin's access run must lie on that row (and
        # start in slots lo..hi): a unit's pins, which the cell joins afterwards by straight
        # Metal3 runs along the row
        self.pin_rows = {n: (v, 0, n_slots) if isinstance(v, int) else tuple(v)
                         for n, v in (pin_rows or {}).items()}
        # fence (lo, hi): a repeated unit's edge columns (slots <= lo, >= hi; None: open) are
        # shared with its neighbours; only nodes reserved for a net (its link terminals, trunks)
        # may be used there
        self.fence = fence
        self.trunk_span = trunk_span
        self.seed = seed
        self._moves: dict = {}
        self.fixed = fixed
        self.terminals = dict(terminals)
        self.pin_nets = set(pin_nets)
        self.reserved = {node: n for n, grs in terminals.items() for gr in grs for node in gr}
        self.base: dict[str, str] = {}    # a trunk's drop (sub-net 'NET#k') -> NET
        self.use: dict = {}        # node -> set of nets routed over it
        self.hist: dict = {}
        self.pres = 1.0
        self.hard = False          # polish pass: other nets are walls, no negotiation
        self.frozen: set = set()   # nets of finished windows: walls for the window being routed
        self.routes: dict = {}
        self.trunks = {n: self._trunk(n, j) for n, j in (trunks or {}).items()}
        # each terminal of a trunk net becomes its own sub-net, a drop onto the fixed trunk: a
        # conflict rips up one drop, not the whole cell-wide net
        for n in self.trunks:
            for k, gr in enumerate(self.terminals.pop(n)):
                self.terminals[f"{n}#{k}"] = [gr]
                self.base[f"{n}#{k}"] = n
            if n in self.pin_nets:
                # the pin goes on the last drop: the cell's left end is where its other pins
                # (the first bit's data input) crowd
                grs = self.terminals
                last = max((s for s in self.base if self.base[s] == n), key=lambda s: max(x[1] for x in grs[s][0]))
                self.pin_nets.add(last)

    def _trunk(self, net, j) -> list:
        """A cell-wide net's fixed horizontal Metal2 run on row j over all its terminals: held for
        the net before anything negotiates, so the net only routes its local Via1 drops."""
        if net not in self.terminals:
            raise kit.KitError(f"router: trunk {net} is not a routed net")
        xs = [i for gr in self.terminals[net] for (_, i, _) in gr]
        lo, hi = max(0, (min(xs) - 1) // 2 * 2), min(self.nx - 1, (max(xs) + 2) // 2 * 2)
        if self.trunk_span:
            lo, hi = self.trunk_span
        # every slot, not only the even Metal2 columns: nothing else is on this row, so a gate
        # column's contact takes its Via1 straight up (Via1 on Cont, one Metal1 pad per drop)
        nodes = [("M2", i, j) for i in range(lo, hi + 1)]
        for n in nodes:
            old = self.reserved.setdefault(n, net)
            if old != net:
                raise kit.KitError(f"router: trunks {old} and {net} share row {j}")
        for a, b in zip(nodes, nodes[1:]):
            if not (self.node_ok(a, net) and self.node_ok(b, net)
                    and self.fixed.legal("Metal2", edge_box("M2", a[1:], b[1:]), net)):
                raise kit.KitError(f"router: trunk {net} is blocked on row {j} at slot {a[1]}")
        return nodes

    # -------------------------------------------------------------- legality and cost
    def node_ok(self, node, net) -> bool:
        L, i, j = node
        if not (0 <= i < self.nx and 0 <= j < self.ny):
            return False
        net = self.base.get(net, net)
        o = self.reserved.get(node)
        if o is not None and o != net:
            return False
        if self.fence and o is None and ((self.fence[0] is not None and i <= self.fence[0])
                                         or (self.fence[1] is not None and i >= self.fence[1])):
            return False
        if L == "M2" and i % 2 and o is None:
            return False
        if L in HALO:
            for di in (-1, 1):
                o = self.reserved.get((L, i + di, j))
                if o is not None and o != net:
                    return False
        return self.fixed.legal(KIT[L], node_box(L, i, j), net)

    def conflicts(self, node, net) -> int:
        L, i, j = node
        near = [node] + ([(L, i - 1, j), (L, i + 1, j)] if L in HALO else [])
        if not self.base:
            return sum(len(self.use.get(n, EMPTY) - {net}) for n in near)
        b, base = self.base.get(net, net), self.base
        return sum(1 for n in near for x in self.use.get(n, EMPTY) if base.get(x, x) != b)

    def _nets(self, nets) -> int:
        """How many distinct nets (a trunk and its drops are one)."""
        return len({self.base.get(x, x) for x in nets}) if self.base else len(nets)

    def node_cost(self, node, net) -> float:
        c = self.conflicts(node, net)
        if self.hard:
            return float("inf") if c else 1.0
        return (1 + self.hist.get(node, 0)) * (1 + self.pres * c)

    def frozen_at(self, node, net) -> bool:
        """Does a net of an already finished window lie on this node (or its halo)?"""
        if not self.frozen:
            return False
        L, i, j = node
        b = self.base.get(net, net)
        for n in ([node] + ([(L, i - 1, j), (L, i + 1, j)] if L in HALO else [])):
            for x in self.use.get(n, EMPTY):
                if x in self.frozen and self.base.get(x, x) != b:
                    return True
        return False

    def moves(self, node, net):
        for nb, base in self._static_moves(node, net):
            if self.hard and self.conflicts(nb, net):
                continue
            if self.frozen_at(nb, net):
                continue
            yield nb, base * self.node_cost(nb, net)

    def _static_moves(self, node, net):
        """Legal neighbours and their base costs: fixed geometry only, so computed once."""
        net = self.base.get(net, net)
        key = (node, net)
        if key in self._moves:
            return self._moves[key]
        L, i, j = node
        if L == "M1":
            steps = [("M1", i + 1, j), ("M1", i - 1, j), ("M1", i, j + 1), ("M1", i, j - 1), ("M2", i, j)]
            if g.is_gate_slot(i):
                steps.append(("PO", i, j))
        elif L == "PO":
            steps = [("PO", i + 1, j), ("PO", i - 1, j)]
            if g.is_gate_slot(i):
                steps += [("M1", i, j), ("PO", i, j + 1), ("PO", i, j - 1)]
        else:
            steps = [("M2", i + 2, j), ("M2", i - 2, j), ("M2", i, j + 1), ("M2", i, j - 1), ("M1", i, j)]
        out = []
        for nb in steps:
            if not self.node_ok(nb, net):
                continue
            if nb[0] != L:              # Cont or Via1
                contact = "PO" in (L, nb[0])
                shapes = cont_shapes(i, j) if contact else via_shapes(i, j)
                if all(self.fixed.legal(ly, b, net) for ly, b in shapes):
                    out.append((nb, CONT_COST if contact else VIA_COST))
            elif self.fixed.legal(KIT[L], edge_box(L, (i, j), nb[1:]), net):
                length = abs(g.slot_x(nb[1]) - g.slot_x(i)) + abs(g.ROWS[nb[2]] - g.ROWS[j])
                out.append((nb, COST[L] * length))
        self._moves[key] = out
        return out

    # -------------------------------------------------------------- search
    def connect(self, net, tree: set, targets: set, lo: int, hi: int):
        """Cheapest path from the tree to any target, inside slots lo..hi."""
        dist, prev = {}, {}
        heap = []
        for n in tree:
            if lo <= n[1] <= hi:
                dist[n] = 0
                heapq.heappush(heap, (0, n))
        while heap:
            d, n = heapq.heappop(heap)
            if d > dist.get(n, INF):
                continue
            if n in targets:
                path = [n]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            for nb, c in self.moves(n, net):
                if not lo <= nb[1] <= hi:
                    continue
                nd = d + c
                if nd < dist.get(nb, INF):
                    dist[nb], prev[nb] = nd, n
                    heapq.heappush(heap, (nd, nb))
        return None

    def route_net(self, net) -> Route | None:
        groups = [set(gr) for gr in self.terminals[net]]
        r = Route()
        if net in self.base:          # a drop: grows from its trunk, which is not its own
            tree = set(self.trunks[self.base[net]])
            rest = groups
        else:
            tree = set(groups[0])
            rest = groups[1:]
            r.nodes |= tree
        while rest:
            # grow towards the nearest terminal, searching a window around it and the tree's
            # closest node: long nets (CLK across a chain) stay a series of local searches
            txs = sorted(n[1] for n in tree)
            def gap(gr):
                xs = [n[1] for n in gr]
                return min(abs(x - t) for x in xs for t in (txs[0], txs[-1])) \
                    if not txs[0] <= min(xs) <= txs[-1] else 0
            gr = min(rest, key=gap)
            xs = [n[1] for n in gr]
            near = min(txs, key=lambda t: min(abs(t - x) for x in xs))
            lo, hi = min(xs + [near]) - WINDOW, max(xs + [near]) + WINDOW
            path = self.connect(net, tree, gr, lo, hi)
            if path is None:
                path = self.connect(net, tree, set().union(*rest), -WINDOW, self.nx + WINDOW)
            if path is None:
                return None
            self._commit(net, r, path)
            tree |= set(path)
            for gr in [gr for gr in rest if gr & set(path)]:
                tree |= gr
                r.nodes |= gr
                rest.remove(gr)
        if net in self.pin_rows and net in self.pin_nets:
            # reach the pin's row first, at a place where an access run fits
            path = self.connect(net, tree, self._row_starts(net), -WINDOW, self.nx + WINDOW)
            if path is None:
                return None
            self._commit(net, r, path)
        if net in self.pin_nets and not self._pin_access(net, r):
            return None
        for n in r.nodes | r.keep:
            self.use.setdefault(n, set()).add(net)
        return r

    def _commit(self, net, r: Route, path):
        r.nodes |= set(path)
        for a, b in zip(path, path[1:]):
            if a[0] == b[0]:
                r.edges.add((a[0],) + tuple(sorted([a[1:], b[1:]])))
            elif "PO" in (a[0], b[0]):
                r.conts.add(a[1:])
            else:
                r.vias.add(a[1:])

    def _row_starts(self, net) -> set:
        """M1 nodes on the net's pin row where a two-slot run with free Metal2 around it is legal
        against the fixed geometry."""
        key = ("rowstarts", net)
        if key not in self._moves:
            (j, lo, hi), out = self.pin_rows[net], set()
            for i in range(max(lo, 0), min(hi, self.nx - 1) + 1):
                for s in (0, -1):
                    run = [("M1", i + s + k, j) for k in range(2)]
                    keep = [("M2", x, j) for x in range(i + s - 1, i + s + 3) if x % 2 == 0]
                    if lo <= i + s <= hi and all(self.node_ok(n, net) for n in run) and \
                            all(self.node_ok(k, net) for k in keep) and \
                            self.fixed.legal("Metal1", edge_box("M1", run[0][1:], run[1][1:]), net):
                        out.add(("M1", i, j))
            if not out:
                raise kit.KitError(f"router: pin {net} has no access run on row {j}")
            self._moves[key] = out
        return self._moves[key]

    def _pin_access(self, net, r: Route) -> bool:
        """Give a pin a horizontal Metal1 run over two slots with free Metal2 above it.

        Cells land on the 0.48 um site while Metal2 tracks are on 0.42 um, so the block router
        needs a pin it can reach off-track: a 0.465 um run with no Metal2 of ours near it, about
        the size of the kit's own pins. A gate-only pin first gets a contact onto its poly."""
        starts = [(n[1], n[2], None) for n in sorted(r.nodes) if n[0] == "M1"]
        bnet = self.base.get(net, net)
        starts += [(i, j, ("PO", i, j)) for (L, i, j) in sorted(r.nodes) if L == "PO" and g.is_gate_slot(i)
                   and all(self.fixed.legal(ly, bx, bnet) for ly, bx in cont_shapes(i, j))]
        best = None
        for i0, j, po in starts:
            pr = self.pin_rows.get(bnet)
            for s in (0, -1):
                if pr is not None and not (j == pr[0] and pr[1] <= i0 + s <= pr[2]):
                    continue
                run = [("M1", i0 + s + k, j) for k in range(2)]
                if not all(self.node_ok(n, net) for n in run):
                    continue
                if not all(self.fixed.legal("Metal1", edge_box("M1", a[1:], b[1:]), bnet)
                           for a, b in zip(run, run[1:])):
                    continue
                row_keep = {("M2", x, j) for x in range(i0 + s - 1, i0 + s + 3) if x % 2 == 0 and 0 <= x < self.nx}
                for keep in self._escapes(row_keep, j):
                    if any(self.reserved.get(k, bnet) != bnet for k in keep):
                        continue        # under another net's trunk
                    if bnet in self.pin_rows and not all(self.node_ok(k, net) for k in keep):
                        continue        # the cell draws a Metal2 strap over keep: inside the fence
                    if any(self.frozen_at(n, net) for n in run + sorted(keep)):
                        continue
                    cost = sum(self.conflicts(n, net) for n in run) + sum(self.conflicts(n, net) for n in keep)
                    cost += 0 if po is None else 1
                    # the LEF makes all cell Metal2 an obstruction, the pin's own too: avoid it hard
                    cost += 100 * len(keep & r.nodes)
                    if self.hard and cost % 100:
                        continue
                    if best is None or cost < best[0]:
                        best = (cost, po, run, keep)
        if best is None:
            return False
        _, po, run, keep = best
        if po is not None:
            self._commit(net, r, [po, run[[n[1] for n in run].index(po[1])]])
        self._commit(net, r, run)
        r.keep = {k for k in keep if k not in r.nodes}
        r.pin_at = run[0][1:]
        return True

    def _escapes(self, keep: set, j: int):
        """The Metal2 a pin holds free: keep (over its run) and, with pin_escape, a way out along
        Metal2 as well: one more column left or right on the run's row, or the same columns two
        rows up or down (past the last row is the rail, no Metal2). The block router's pin access
        (OpenROAD FlexPA) takes a Via1 on the run only if a Metal2 stub of about a pitch leaves
        the via clean in some direction; the free column or the two free rows (0.96 um) hold that
        stub and its spacing."""
        if not self.pin_escape:
            yield keep
            return
        xs = sorted({x for (_, x, _) in keep})
        for x in (xs[0] - 2, xs[-1] + 2):
            if 0 <= x < self.nx:        # not towards a neighbour cell's Metal2 near the edge
                yield keep | {("M2", x, j)}
        for d in (1, -1):
            yield keep | {("M2", x, j + d * k) for x in xs for k in (1, 2) if 0 <= j + d * k < self.ny}

    def overused(self) -> set:
        bad = set()
        for node, nets in self.use.items():
            L, i, j = node
            if self._nets(nets) > 1:
                bad.add(node)
            if L in HALO:
                for di in (-1, 1):
                    if self._nets(self.use.get((L, i + di, j), EMPTY) | nets) > 1:
                        bad.add(node)
        return bad

    def polish(self, order) -> dict[str, Route]:
        """Negotiation leaves detours; re-route each net alone against the others' final wires."""
        self.hard = True
        for n in order:
            old = self.routes[n]
            for node in old.nodes | old.keep:
                self.use[node].discard(n)
            new = self.route_net(n)
            if new is None:        # cannot happen while the old route is legal; keep it anyway
                for node in old.nodes | old.keep:
                    self.use[node].add(n)
                continue
            self.routes[n] = new
        self.hard = False
        return self._merge_trunks()

    def _merge_trunks(self) -> dict[str, Route]:
        """Each trunk with its drops becomes one route again, cut back to its outermost drops."""
        out = {n: r for n, r in self.routes.items() if n not in self.base}
        for n, trunk in self.trunks.items():
            r = Route()
            self._commit(n, r, trunk)
            for s in [s for s in self.routes if self.base.get(s) == n]:
                d = self.routes[s]
                r.nodes |= d.nodes
                r.edges |= d.edges
                r.conts |= d.conts
                r.vias |= d.vias
                r.keep |= d.keep
                r.pin_at = r.pin_at or d.pin_at
            self._trim(r, trunk)
            out[n] = r
        return out

    @staticmethod
    def _trim(r: Route, trunk):
        """Cut a trunk back to its outermost drops: nothing hangs past them."""
        j = trunk[0][2]
        used = {i for (i, jj) in r.vias if jj == j}
        used |= {n[1] for n in r.nodes if n[0] == "M2" and n[2] != j}
        if not used:
            return
        lo, hi = min(used), max(used)
        cut = {n for n in trunk if not lo <= n[1] <= hi}
        r.nodes -= cut
        r.edges = {e for e in r.edges if not (e[0] == "M2" and e[1][1] == j and e[2][1] == j
                                              and not (lo <= e[1][0] and e[2][0] <= hi))}

    def run(self, iterations: int = 150, restarts: int = 4, windows: int = 1) -> dict[str, Route]:
        """Negotiate from the longest nets first; if that stalls, start over in other orders
        (seeded, so a cell always comes out the same).

        windows > 1 (a row of repeated bits): the cell is cut into that many equal slot ranges and
        each net belongs to the range holding its leftmost terminal. The ranges negotiate one after
        the other, left to right, each against the finished ones as fixed walls; a range that does
        not converge is negotiated again together with the range before it."""
        nets = [n for n, t in self.terminals.items() if len(t) > 1 or n in self.pin_nets or n in self.base]
        lo = {n: min(i for gr in self.terminals[n] for (_, i, _) in gr) for n in nets}
        span = {n: max(i for gr in self.terminals[n] for (_, i, _) in gr) - lo[n] for n in nets}
        order = sorted(nets, key=lambda n: (-span[n], n))
        rng = random.Random(self.seed)
        self.use, self.routes = {}, {}
        for n, trunk in self.trunks.items():
            for node in trunk:
                self.use.setdefault(node, set()).add(n)
        width = -(-self.nx // windows)
        parts = [[n for n in order if lo[n] // width == w] for w in range(windows)]
        parts = [p for p in parts if p]
        w = 0
        while w < len(parts):
            self.frozen = {n for p in parts[:w] for n in p}
            part = list(parts[w])
            for attempt in range(restarts):
                try:
                    self._negotiate(part, iterations)
                    break
                except kit.KitError:
                    if attempt == restarts - 1:
                        if w == 0:
                            raise
                        part = None
                        break
                    rng.shuffle(part)
            if part is None:          # merge with the range before and do both again
                parts[w - 1:w + 1] = [parts[w - 1] + parts[w]]
                w -= 1
                print(f"  router: window {w + 1} merged with the next one", file=sys.stderr, flush=True)
                continue
            w += 1
        self.frozen = set()
        return self.polish(order)

    def _negotiate(self, order, iterations):
        bad = set()
        for n in order:
            if n in self.routes:
                old = self.routes.pop(n)
                for node in old.nodes | old.keep:
                    self.use[node].discard(n)
        self.hist, self.pres = {}, 1.0
        redo = list(order)
        for it in range(iterations):
            # after the first pass only the nets that take part in a conflict are ripped up
            for n in redo:
                if n in self.routes:
                    old = self.routes.pop(n)
                    for node in old.nodes | old.keep:
                        self.use[node].discard(n)
            for n in redo:
                r = self.route_net(n)
                if r is None:
                    raise kit.KitError(f"router: net {n} has no legal path at all")
                self.routes[n] = r
            bad = self.overused()
            if it % 10 == 9 or not bad:
                print(f"  router: pass {it + 1}, {len(bad)} shared grid nodes, {len(self.routes)} nets",
                      file=sys.stderr, flush=True)
            if not bad:
                return
            for node in bad:
                self.hist[node] = self.hist.get(node, 0) + 1
            self.pres = min(self.pres * PRES_GROW, PRES_MAX)
            touched = set()
            for (L, i, j) in bad:
                for di in (-1, 0, 1):
                    touched |= self.use.get((L, i + di, j), EMPTY)
            # every tenth pass rips up everything, so a jam between settled nets can move too
            redo = list(order) if RIPALL and it % RIPALL == RIPALL - 1 else [n for n in order if n in touched]
        raise kit.KitError(f"router: {len(bad)} grid nodes still shared after {iterations} iterations "
                           f"(nets {sorted({n for b in bad for n in self.use.get(b, ())})})")
