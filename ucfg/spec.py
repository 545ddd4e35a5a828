"""The library's specification, read from spec/*.toml: one source for the code, the tests and the docs.

spec/cells.toml       every cell of the first release and of phase 2: kind, pins in port order, kit neighbours
spec/corners.toml     corners: model section, VDD, temperature, Liberty file, the block's RC corner
spec/conditions.toml  the release conditions, damaged copies, faults, phase 2 rows and house rows, each
                      with the tests that prove it
spec/figures.toml     the library's targets, where each is measured and how its value is read
spec/limits.toml      limits and tolerances (ucfg.spec.limit("section.key")); nothing else states one
spec/block.toml       the demonstrator block's constraints and flow settings

A malformed file (TOML syntax, unknown key, missing field, duplicate id, wrong value) raises SpecError,
one line naming the file and the key.
"""
from __future__ import annotations

import functools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kit import KitError

ROOT = Path(__file__).resolve().parents[1] / "spec"


class SpecError(KitError):
    """spec/ is malformed: one line naming the file and the key."""


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    pins: tuple
    neighbours: tuple
    phase: int
    what: str = ""


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    liberty: str
    kit_liberty: str
    rc_rules: str
    set_rc: str
    set: str


@dataclass(frozen=True)
class Row:
    id: str
    group: str          # release | damage | fault | phase2 | house
    what: str
    tests: tuple
    figure: str = ""
    pending: str = ""


@dataclass(frozen=True)
class Figure:
    id: str
    what: str
    target: float
    unit: str
    sense: str          # 'at most' | 'at least'
    command: str
    source: str = ""    # 'junit' or '' (read the report)
    report: str = ""
    read: tuple = ()    # sorted (key, value) pairs of the read table
    cell: str = ""

    def reader(self) -> dict:
        return dict(self.read)


@dataclass(frozen=True)
class Spec:
    root: Path
    cells: tuple
    corners: tuple
    rows: tuple
    figures: tuple
    limits: dict
    block: dict

    def cell(self, name: str) -> Cell:
        for c in self.cells:
            if c.name == name:
                return c
        raise SpecError(f"{self.root / 'cells.toml'}: no cell '{name}'")

    def corner(self, name: str) -> Corner:
        for c in self.corners:
            if c.name == name:
                return c
        raise KitError(f"unknown corner '{name}' (known: {', '.join(c.name for c in self.corners)})")

    def limit(self, key: str):
        node = self.limits
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise SpecError(f"{self.root / 'limits.toml'}: no limit '{key}'")
            node = node[part]
        return node


# ------------------------------------------------------------------ reading and checking
def _toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{path}: {e}") from None


def _fields(path: Path, where: str, d, required: set, optional: set = frozenset()) -> dict:
    if not isinstance(d, dict):
        raise SpecError(f"{path}: {where}: a table is expected")
    for k in d:
        if k not in required | set(optional):
            raise SpecError(f"{path}: {where}: unknown key '{k}'")
    for k in sorted(required):
        if k not in d:
            raise SpecError(f"{path}: {where}: missing field '{k}'")
    return d


def _type(path, where, key, value, types, choices=None):
    types = types if isinstance(types, tuple) else (types,)
    if not isinstance(value, types) or (isinstance(value, bool) and bool not in types):
        raise SpecError(f"{path}: {where}: '{key}' has the wrong type ({type(value).__name__})")
    if choices is not None and value not in choices:
        raise SpecError(f"{path}: {where}: '{key}' = {value!r} is not one of {', '.join(map(str, choices))}")
    return value


def _str_list(path, where, key, value) -> tuple:
    if not isinstance(value, list) or not all(isinstance(x, str) for x in value):
        raise SpecError(f"{path}: {where}: '{key}' must be a list of strings")
    return tuple(value)


KINDS = ("flop", "latch", "chain", "comb")
GROUPS = ("release", "damage", "fault", "phase2", "house")
SENSES = ("at most", "at least")


def _cells(path: Path) -> tuple:
    d = _fields(path, "top level", _toml(path), set(), {"cell"})
    out = []
    for k, c in enumerate(d.get("cell", [])):
        where = f"cell {c.get('name', k + 1)!r}" if isinstance(c, dict) else f"cell {k + 1}"
        c = _fields(path, where, c, {"name", "kind", "pins", "neighbours", "phase"}, {"what"})
        out.append(Cell(_type(path, where, "name", c["name"], str),
                        _type(path, where, "kind", c["kind"], str, KINDS),
                        _str_list(path, where, "pins", c["pins"]),
                        _str_list(path, where, "neighbours", c["neighbours"]),
                        _type(path, where, "phase", c["phase"], int, (1, 2)),
                        _type(path, where, "what", c.get("what", ""), str)))
    return tuple(out)


def _corners(path: Path) -> tuple:
    d = _fields(path, "top level", _toml(path), set(), {"corner"})
    out = []
    for k, c in enumerate(d.get("corner", [])):
        where = f"corner {c.get('name', k + 1)!r}" if isinstance(c, dict) else f"corner {k + 1}"
        c = _fields(path, where, c, {"name", "section", "vdd", "temp", "liberty", "kit_liberty", "rc", "set"})
        rc = _fields(path, f"{where} rc", c["rc"], {"rules", "set_rc"})
        out.append(Corner(_type(path, where, "name", c["name"], str),
                          _type(path, where, "section", c["section"], str),
                          float(_type(path, where, "vdd", c["vdd"], (int, float))),
                          float(_type(path, where, "temp", c["temp"], (int, float))),
                          _type(path, where, "liberty", c["liberty"], str),
                          _type(path, where, "kit_liberty", c["kit_liberty"], str),
                          _type(path, f"{where} rc", "rules", rc["rules"], str),
                          _type(path, f"{where} rc", "set_rc", rc["set_rc"], str),
                          _type(path, where, "set", c["set"], str, ("release", "remaining"))))
    return tuple(out)


def _rows(path: Path) -> tuple:
    d = _fields(path, "top level", _toml(path), set(), set(GROUPS))
    out = []
    for group in GROUPS:
        for k, r in enumerate(d.get(group, [])):
            where = f"{group} {r.get('id', k + 1)!r}" if isinstance(r, dict) else f"{group} {k + 1}"
            r = _fields(path, where, r, {"id", "what"}, {"tests", "figure", "pending"})
            tests = _str_list(path, where, "tests", r.get("tests", []))
            figure = _type(path, where, "figure", r.get("figure", ""), str)
            pending = _type(path, where, "pending", r.get("pending", ""), str)
            if "tests" not in r and not figure:
                raise SpecError(f"{path}: {where}: missing field 'tests' (or 'figure')")
            if not tests and not figure and not pending:
                raise SpecError(f"{path}: {where}: missing field 'pending' (a row without a test says why)")
            out.append(Row(_type(path, where, "id", r["id"], str), group,
                           _type(path, where, "what", r["what"], str), tests, figure, pending))
    return tuple(out)


_READ_KEYS = {"rows", "column", "ref", "pattern", "divide", "reduce"}


def _read_table(path, where, read) -> tuple:
    read = _fields(path, f"{where} read", read, set(), _READ_KEYS)
    if ("pattern" in read) == ("rows" in read):
        raise SpecError(f"{path}: {where} read: give either 'pattern' or 'rows' (with 'column')")
    if "reduce" in read:
        _type(path, f"{where} read", "reduce", read["reduce"], str, ("max", "sum"))
    if "rows" in read:
        _str_list(path, f"{where} read", "rows", read["rows"])
        if "column" not in read:
            raise SpecError(f"{path}: {where} read: missing field 'column'")
    return tuple(sorted((k, tuple(v) if isinstance(v, list) else v) for k, v in read.items()))


def _figures(path: Path, cells: tuple) -> tuple:
    d = _fields(path, "top level", _toml(path), set(), {"figure", "per_cell"})
    out = []
    for k, f in enumerate(d.get("figure", [])):
        where = f"figure {f.get('id', k + 1)!r}" if isinstance(f, dict) else f"figure {k + 1}"
        f = _fields(path, where, f, {"id", "what", "target", "unit", "sense", "command"},
                    {"source", "report", "read"})
        source = _type(path, where, "source", f.get("source", ""), str, ("", "junit"))
        if not source and not ("report" in f and "read" in f):
            raise SpecError(f"{path}: {where}: missing field 'report' and 'read' (or source = \"junit\")")
        out.append(Figure(_type(path, where, "id", f["id"], str), _type(path, where, "what", f["what"], str),
                          float(_type(path, where, "target", f["target"], (int, float))),
                          _type(path, where, "unit", f["unit"], str),
                          _type(path, where, "sense", f["sense"], str, SENSES),
                          _type(path, where, "command", f["command"], str), source,
                          _type(path, where, "report", f.get("report", ""), str),
                          _read_table(path, where, f["read"]) if "read" in f else ()))
    if "per_cell" in d:
        pc = _fields(path, "per_cell", d["per_cell"], {"target", "unit", "sense", "area_rows", "delay_rows"})
        for key in ("area_rows", "delay_rows"):
            _fields(path, f"per_cell {key}", pc[key], set(KINDS))
        for c in cells:
            nb = c.neighbours[0] if c.neighbours else ""
            if not nb:
                continue
            for q, key in (("area", "area_rows"), ("delay", "delay_rows")):
                rows = _str_list(path, f"per_cell {key}", c.kind, pc[key][c.kind])
                read = {"rows": rows, "column": "ours", "ref": f"{nb} (kit)"}
                out.append(Figure(f"fig.{q}.{c.name}", f"{c.name} {q} over {nb}'s",
                                  float(_type(path, "per_cell", "target", pc["target"], (int, float))),
                                  _type(path, "per_cell", "unit", pc["unit"], str),
                                  _type(path, "per_cell", "sense", pc["sense"], str, SENSES),
                                  f"ucfg compare {c.name} {nb} --report", "", f"reports/{c.name}.md",
                                  tuple(sorted(read.items())), c.name))
    return tuple(out)


def _limits(path: Path) -> dict:
    d = _toml(path)

    def check(node, where):
        for k, v in node.items():
            key = f"{where}.{k}" if where else k
            if isinstance(v, dict):
                check(v, key)
            elif not isinstance(v, (int, float, str, list)) or isinstance(v, bool):
                raise SpecError(f"{path}: limit '{key}' must be a number, a string or a list")
    check(d, "")
    return d


_BLOCK_TOP = {"design", "sdc", "config", "clock", "asynchronous", "io_delay", "derates", "flow", "corners"}


def _block(path: Path, corners: tuple) -> dict:
    d = _fields(path, "top level", _toml(path), _BLOCK_TOP)
    for k, c in enumerate(d["clock"]):
        _fields(path, f"clock {k + 1}", c, {"name", "port", "period_ns"}, {"what"})
    for k, io in enumerate(d["io_delay"]):
        io = _fields(path, f"io_delay {k + 1}", io, {"dir", "clock", "ports", "delay_ns"})
        _type(path, f"io_delay {k + 1}", "dir", io["dir"], str, ("input", "output"))
    known = {c.name for c in corners}
    for c in d["corners"]:
        if c not in known:
            raise SpecError(f"{path}: corners: '{c}' is not a corner of corners.toml")
    return d


def _unique(root: Path, spec_items: list[tuple[str, str, str]]) -> None:
    seen: dict[tuple, str] = {}
    for ns, ident, fname in spec_items:
        if (ns, ident) in seen:
            raise SpecError(f"{root / fname}: duplicate id '{ident}' (also in {seen[(ns, ident)]})")
        seen[(ns, ident)] = fname


def load(root: Path | None = None) -> Spec:
    """Read and check spec/ (or another folder of the same files, for tests)."""
    root = Path(root) if root else ROOT
    cells = _cells(root / "cells.toml")
    corners = _corners(root / "corners.toml")
    rows = _rows(root / "conditions.toml")
    figures = _figures(root / "figures.toml", cells)
    _unique(root, [("cell", c.name, "cells.toml") for c in cells]
            + [("corner", c.name, "corners.toml") for c in corners]
            + [("id", r.id, "conditions.toml") for r in rows]
            + [("id", f.id, "figures.toml") for f in figures])
    ids = {f.id for f in figures}
    for r in rows:
        if r.figure and r.figure not in ids:
            raise SpecError(f"{root / 'conditions.toml'}: {r.group} '{r.id}': figure '{r.figure}' is not in figures.toml")
    return Spec(root, cells, corners, rows, figures, _limits(root / "limits.toml"),
                _block(root / "block.toml", corners))


@functools.lru_cache(None)
def spec() -> Spec:
    """The repository's spec/, read once per process."""
    return load()


def limit(key: str):
    """A limit of spec/limits.toml by its dotted key, e.g. limit("resim.liberty_rel")."""
    return spec().limit(key)


def cells(phase: int | None = None) -> list[Cell]:
    return [c for c in spec().cells if phase is None or c.phase == phase]


def corners(which: str | None = None) -> list[Corner]:
    """Every corner, or those of one set ('release' or 'remaining')."""
    return [c for c in spec().corners if which is None or c.set == which]


if __name__ == "__main__":
    import sys
    # `python -m ucfg.spec neighbours`: one 'CELL:KIT1,KIT2' line per laid-out cell (make reports)
    if sys.argv[1:] == ["neighbours"]:
        for c in cells():
            print(f"{c.name}:{','.join(c.neighbours)}")
    else:
        print("usage: python -m ucfg.spec neighbours", file=sys.stderr)
        sys.exit(2)
