"""The one list of what is unmet: every row of spec/ not proven by the last `make test`, every cell
without a signed-off layout, every corner without Liberty and every figure short of its target.

A row is met when each test it names ran in the last `make test` (pytest's JUnit file,
build/test-results/junit.xml) and every run of it passed; a row naming a figure is met when the
figure is. The list is empty only when everything is met. `make unmet`, `ucfg unmet` and
`ucfg.unmet()` print or return the same list; `.ci/run` prints it after the tests, pass or fail.
"""
from __future__ import annotations

import re
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from . import spec as S

RESULTS = Path("build/test-results/junit.xml")      # relative to the repository
SIGNOFF_TESTS = ("tests/test_cells_signoff.py::test_drc_clean[{cell}]",
                 "tests/test_cells_signoff.py::test_lvs_match[{cell}]")


@dataclass(frozen=True)
class Item:
    kind: str       # release | damage | fault | phase2 | house | cell | corner | figure
    id: str
    reason: str

    def line(self) -> str:
        return f"{self.kind:<8} {self.id:<26} {self.reason}"


# ------------------------------------------------------------------ test results
@dataclass(frozen=True)
class Results:
    path: Path
    cases: dict          # (classname, name) -> passed (bool)
    seconds: float
    stamp: str

    def matching(self, pattern: str) -> dict:
        """Results of the tests a spec pattern names: 'FILE', 'FILE::TEST' or 'FILE::TEST[PARAM]'."""
        file, _, test = pattern.partition("::")
        cls = file[:-3].replace("/", ".") if file.endswith(".py") else file.replace("/", ".")
        out = {}
        for (c, n), ok in self.cases.items():
            if c != cls and not c.startswith(cls + "."):
                continue
            if test and n != test and not (("[" not in test) and n.startswith(test + "[")):
                continue
            out[(c, n)] = ok
        return out


def read_results(path: Path) -> Results | None:
    """The JUnit file pytest wrote (--junitxml), or None when there is none."""
    if not path.is_file():
        return None
    root = ET.parse(path).getroot()
    suites = [root] if root.tag == "testsuite" else list(root.iter("testsuite"))
    cases: dict = {}
    for tc in root.iter("testcase"):
        key = (tc.get("classname", ""), tc.get("name", ""))
        bad = any(ch.tag in ("failure", "error", "skipped") for ch in tc)
        # a test can appear twice (an error in its teardown): it passed only if every entry did
        cases[key] = cases.get(key, True) and not bad
    seconds = sum(float(s.get("time", 0) or 0) for s in suites)
    stamp = suites[0].get("timestamp", "") if suites else ""
    return Results(path, cases, seconds, stamp)


def _name(key) -> str:
    c, n = key
    return c.replace(".", "/", c.count(".")) + ".py::" + n if c.startswith("tests.") else f"{c}::{n}"


def _tests_verdict(patterns, res: Results | None) -> str | None:
    """None when every named test ran and passed; else the reason in a few words."""
    if res is None:
        return "no test results (run make test)"
    failed, missing = [], []
    for p in patterns:
        got = res.matching(p)
        if not got:
            missing.append(p)
        failed += [_name(k) for k, ok in sorted(got.items()) if not ok]
    if failed:
        more = f" and {len(failed) - 1} more" if len(failed) > 1 else ""
        return f"failed in the last make test: {failed[0]}{more}"
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        return f"proving test did not run in the last make test: {missing[0]}{more}"
    return None


# ------------------------------------------------------------------ figures
def _number(text: str) -> float | None:
    try:
        return float(text.strip().rstrip("x%").replace(",", ""))
    except ValueError:
        return None


def _tables(text: str) -> list[list[list[str]]]:
    """Markdown tables of a report: each a list of rows, each a list of cell texts."""
    out, cur = [], []
    for ln in text.splitlines():
        if ln.startswith("|"):
            cells = [c.strip() for c in ln.strip().strip("|").split("|")]
            if not all(re.fullmatch(r":?-+:?", c) for c in cells):
                cur.append(cells)
        elif cur:
            out.append(cur)
            cur = []
    if cur:
        out.append(cur)
    return out


def read_table(text: str, rows, column: str, ref: str = "") -> tuple[float | None, str]:
    """The greatest of `rows` in `column` ('ours' = the first value column), over the greatest of
    the same rows in column `ref` when given. (value, why-not) with value None when absent."""
    for tab in _tables(text):
        head = tab[0]
        if ref and ref not in head:
            continue
        ci = 1 if column == "ours" else (head.index(column) if column in head else None)
        if ci is None:
            continue
        vals, refs = [], []
        for r in tab[1:]:
            if r and r[0] in rows and len(r) > ci:
                v = _number(r[ci])
                if v is not None:
                    vals.append(v)
                if ref:
                    w = _number(r[head.index(ref)]) if len(r) > head.index(ref) else None
                    if w is not None:
                        refs.append(w)
        if not vals or (ref and not refs):
            continue
        if ref:
            return (max(vals) / max(refs), "") if max(refs) else (None, f"{ref} is 0")
        return max(vals), ""
    what = f"column '{ref}' " if ref else ""
    return None, f"no table with {what}rows {', '.join(rows)}"


def read_pattern(text: str, pattern: str, divide: float = 1.0, reduce: str = "max") -> tuple[float | None, str]:
    """The greatest number (reduce 'sum': the sum) captured by `pattern`'s groups over all matches,
    divided by `divide`."""
    vals = []
    for m in re.finditer(pattern, text, re.M):
        vals += [float(g) for g in (m.groups() or (m.group(0),)) if g is not None and _number(g) is not None]
    if not vals:
        return None, "no value yet"
    return (sum(vals) if reduce == "sum" else max(vals)) / divide, ""


def figure_value(f: S.Figure, repo: Path, res: Results | None) -> tuple[float | None, str]:
    if f.source == "junit":
        if res is None:
            return None, "no test results (run make test)"
        return res.seconds / 60.0, ""
    path = repo / f.report
    if not path.is_file():
        return None, f"{f.report} does not exist"
    text = path.read_text()
    rd = f.reader()
    if "pattern" in rd:
        v, why = read_pattern(text, rd["pattern"], float(rd.get("divide", 1)), rd.get("reduce", "max"))
    else:
        v, why = read_table(text, rd["rows"], rd["column"], rd.get("ref", ""))
    return v, (f"{f.report}: {why}" if why else "")


def meets(value: float, f: S.Figure) -> bool:
    return value <= f.target if f.sense == "at most" else value >= f.target


def _fmt(v: float) -> str:
    return f"{v:.3g}" if abs(v) < 100 else f"{v:.0f}"


def figure_verdict(f: S.Figure, repo: Path, res: Results | None) -> str | None:
    v, why = figure_value(f, repo, res)
    where = f"{f.report}; {f.command}" if f.report else f.command
    if v is None:
        return f"not measured: {why}" + (f" ({f.command})" if f.report and f.report in why else f" ({where})")
    if meets(v, f):
        return None
    return f"{_fmt(v)} {f.unit}, target {f.sense} {_fmt(f.target)} {f.unit} ({where})"


# ------------------------------------------------------------------ cells and corners
def _cell_groups(lib: Path) -> set:
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)", lib.read_text(), re.M))


def cell_verdict(c: S.Cell, repo: Path, res: Results | None) -> str | None:
    if not (repo / "cells" / c.name / f"{c.name}.cdl").is_file():
        return f"not built: no hand CDL (cells/{c.name}/{c.name}.cdl) and no layout"
    if not (repo / "cells" / c.name / "layout.py").is_file():
        return f"no layout: cells/{c.name}/layout.py does not exist"
    why = _tests_verdict([t.format(cell=c.name) for t in SIGNOFF_TESTS], res)
    return f"not signed off: {why}" if why else None


def corner_verdict(c: S.Corner, cells: list, repo: Path) -> str | None:
    lib = repo / "views" / "lib" / f"{c.liberty}.lib"
    if not lib.is_file():
        return f"no Liberty: views/lib/{lib.name} does not exist"
    have = _cell_groups(lib)
    missing = [x.name for x in cells if x.name not in have]
    if missing:
        return f"views/lib/{lib.name} lacks {len(missing)} laid-out cell(s): {', '.join(missing)}"
    return None


# ------------------------------------------------------------------ the list
def unmet(spec: S.Spec | None = None, results: Path | None = None, repo: Path | None = None) -> list[Item]:
    """Everything of spec/ that is not met, in spec order: rows, cells, corners, figures."""
    repo = Path(repo) if repo else Path(__file__).resolve().parents[1]
    spec = spec or S.spec()
    res = read_results(Path(results) if results else repo / RESULTS)
    figs = {f.id: f for f in spec.figures}
    out = []
    for r in spec.rows:
        if r.tests:
            why = _tests_verdict(r.tests, res)
        elif r.figure:
            fv = figure_verdict(figs[r.figure], repo, res)
            why = f"figure {r.figure}: {fv}" if fv else None
        else:
            why = f"no proving test: {r.pending}"
        if why:
            out.append(Item(r.group, r.id, why))
    for c in spec.cells:
        why = cell_verdict(c, repo, res)
        if why:
            out.append(Item("cell", c.name, why))
    laid = [c for c in spec.cells if (repo / "cells" / c.name / "layout.py").is_file()]
    for c in spec.corners:
        why = corner_verdict(c, laid, repo)
        if why:
            out.append(Item("corner", c.name, why))
    carried = {r.figure for r in spec.rows if r.figure}     # listed once, under their row
    for f in spec.figures:
        if f.id in carried:
            continue
        why = figure_verdict(f, repo, res)
        if why:
            out.append(Item("figure", f.id, why))
    return out


def report(items: list[Item], results: Path | None = None, repo: Path | None = None) -> str:
    repo = Path(repo) if repo else Path(__file__).resolve().parents[1]
    rpath = Path(results) if results else repo / RESULTS
    res = read_results(rpath)
    src = (f"test results {rpath.relative_to(repo) if rpath.is_relative_to(repo) else rpath} "
           f"({len(res.cases)} tests, {res.stamp or time.ctime(rpath.stat().st_mtime)})"
           if res else f"no test results at {rpath} (run make test)")
    lines = [f"The unmet list (spec/ against {src}):"]
    lines += ["  " + it.line() for it in items]
    lines.append(f"{len(items)} unmet" if items else "0 unmet: every row, cell, corner and figure of spec/ is met")
    return "\n".join(lines)
