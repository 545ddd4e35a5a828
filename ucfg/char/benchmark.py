"""`ucfg lib --bench` (`make bench-lib`): what a cold characterization costs.

The named cells are characterized at one corner with the kit's full grids in a fresh cache namespace
(nothing comes from build/CELL/sim), into build/bench/NS/ (views/lib is not touched). Per cell and
bench kind it prints and records (reports/lib_timing.md, section "Benchmark") the ngspice transients,
their Newton iterations (ngspice's `rusage totiter`), the simulated time, the ngspice CPU seconds and the
wall seconds ngspice spent on them (sim.TALLY), and the totals. Transients, iterations and simulated time
are the figures to compare between versions (two full runs of the same decks gave the same counts); CPU and
wall seconds depend on the machine and its load, which the report states.
"""
from __future__ import annotations

import os
import re
import time
from pathlib import Path

from .. import paths, sim
from ..kit import KitError
from ..util import write_atomic

# bench name (sim.run_deck / sim.loaded) -> the kind the report groups it under
KINDS = (("clk_q", "delay tables"), ("comb_", "delay tables"), ("constraint", "constraints"),
         ("mpw", "min pulse width"), ("energy", "energy"), ("leakage", "leakage"),
         ("passive", "pin caps"), ("static", "leakage, static pin caps"))
SECTION = "## Benchmark"


def kind(bench: str) -> str:
    for prefix, name in KINDS:
        if bench.startswith(prefix):
            return name
    return bench


def rows(tally: dict, corner: str, cells: list[str]) -> list[tuple]:
    """[(cell, kind, transients, simulated s, CPU s, wall s, Newton iterations, runs without a count)] in
    cell order, kinds in KINDS order."""
    order = list(dict.fromkeys(name for _, name in KINDS))
    agg: dict = {}
    for (cell, k, bench), v in tally.items():
        if k != corner or cell not in cells:
            continue
        a = agg.setdefault((cell, kind(bench)), [0, 0.0, 0.0, 0.0, 0, 0])
        for i, x in enumerate(v):
            a[i] += x
    key = lambda ck: (cells.index(ck[0]), order.index(ck[1]) if ck[1] in order else len(order), ck[1])
    return [(c, k, *agg[(c, k)]) for c, k in sorted(agg, key=key)]


def iterations_text(n: int, missing: int) -> str:
    """An iteration count, or how many runs gave none (never a silent zero)."""
    return f"{n}" if not missing else f"{n} + {missing} runs not counted"


def table(rs: list[tuple]) -> list[str]:
    L = ["| cell | bench | transients | Newton iterations | simulated ns | ngspice CPU s | ngspice wall s |",
         "|---|---|---:|---:|---:|---:|---:|"]
    for c, k, n, t, cpu, wall, it, miss in rs:
        L.append(f"| {c} | {k} | {n} | {iterations_text(it, miss)} | {t * 1e9:.0f} | {cpu:.1f} | {wall:.1f} |")
    tot = [sum(r[i] for r in rs) for i in range(2, 8)]
    L.append(f"| total | | {tot[0]} | {iterations_text(tot[4], tot[5])} | {tot[1] * 1e9:.0f} | {tot[2]:.1f} | {tot[3]:.1f} |")
    return L


def replace_section(text: str, title: str, body: str) -> str:
    """text with its `title` section (up to the next '## ' heading) replaced by body, or body appended."""
    m = re.search(rf"^{re.escape(title)}\b.*?(?=^## |\Z)", text, re.M | re.S)
    if m:
        return text[:m.start()] + body + text[m.end():]
    return text.rstrip("\n") + ("\n\n" if text.strip() else "") + body


def run(cells: list[str], corner: str, report: Path | None = None) -> list[tuple]:
    from . import liberty
    if not cells:
        raise KitError("ucfg lib --bench: name the cells to characterize")
    for c in cells:      # the benchmark runs on the extraction: made first where this checkout has none
        if not paths.pex(c).is_file():
            from .. import layout, pex
            print(f"[bench] {c}: extracting first (no {paths.pex(c)})", flush=True)
            pex.run(Path(layout.build_gds(c)), c)
    ns = f"bench{time.strftime('%Y%m%d%H%M%S')}"
    sim.set_namespace(ns)
    out = paths.BUILD / "bench" / ns
    t0 = time.time()
    load0 = os.getloadavg()[0]
    liberty.write(corner, cells, out)
    wall = time.time() - t0
    rs = rows(sim.TALLY, corner, cells)
    lines = table(rs)
    print("\n".join(lines), flush=True)
    print(f"[bench] {len(cells)} cells at {corner}: {wall:.0f} s wall; Liberty in {out}", flush=True)
    body = "\n".join([
        f"{SECTION} (`make bench-lib`)", "",
        f"Command: `ucfg lib --bench --corner {corner} {' '.join(cells)}` ({time.strftime('%Y-%m-%d')}): the cells "
        f"characterized cold (cache namespace {ns}, nothing reused) at {corner} with the kit's full grids, one "
        f"ngspice session, one thread. Wall time of the whole run **{wall:.0f} s** on {os.cpu_count()} cores "
        f"(load average {load0:.1f} at the start). Transients, Newton iterations and simulated time are the "
        "figures to compare; CPU and wall seconds depend on the machine's load.", "", *lines, ""])
    report = report or paths.REPORTS / "lib_timing.md"
    old = report.read_text() if report.is_file() else ""
    write_atomic(report, replace_section(old, SECTION, body + "\n"))
    return rs
