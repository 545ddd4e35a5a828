"""`python -m ucfg.char.numerics [CELL] [--corner C]`: the benches' numerics against a converged reference.

The same decks (bench.deck) run three ways, each cold in its own cache namespace: as the library runs
them (bench.OPTIONS, bench.EDGE_OPTIONS, bench.MAX_STEP, bench.SEARCH_MAX_STEP), with the former numerics (gear at reltol 1e-4,
a 20 ps step bound) and with the reference (gear at reltol 1e-6, a 2 ps step bound). Printed: per
quantity of the clock-to-Q table at the first clock slew (seven loads) the largest deviation from the
reference, a setup_rise and a hold_fall boundary at the first grid point, and the held states' leakage
after settles of 20 ns to 100 us (reports/characterizer.md, "Method"). Energies are read off charge meters
in all three (bench.m_integ); the former benches' `.meas INTEG` no longer exists.
"""
from __future__ import annotations

import argparse
import sys
import time

from .. import sim
from ..kit import KitError
from . import bench as B
from . import energy as E
from . import timing as TM
from .spec import cond, grid, spec

WAYS = {"product": None,
        "former": ("method=gear reltol=1e-4", 20e-12),
        "reference": ("method=gear reltol=1e-6", 2e-12)}
KEYS = ("rise", "fall", "tr_rise", "tr_fall", "e_rise", "e_fall")


def _run(way, fn):
    orig, step, search = B.deck, B.MAX_STEP, B.SEARCH_MAX_STEP
    if WAYS[way]:
        opts, tmax = WAYS[way]
        B.deck = lambda *a, **k: orig(*a, **{**k, "options": opts, "tmax": tmax})
        B.MAX_STEP = B.SEARCH_MAX_STEP = tmax
    sim.set_namespace(f"num{way}{time.time_ns()}")
    try:
        return fn()
    finally:
        B.deck, B.MAX_STEP, B.SEARCH_MAX_STEP = orig, step, search
        sim.set_namespace("")


def compare(cell: str, corner: str = "tt") -> list[str]:
    net, sp, cnd, g = sim.dut_netlist(cell), spec(cell), cond(corner), grid(corner)
    pts = [(g["slew"][0], c) for c in g["load"]]
    p0 = (g["cslew"][0],)
    L = [f"{cell} at {corner}: clock-to-Q table at clock slew {g['slew'][0] * 1e12:g} ps, loads "
         f"{g['load'][0] * 1e15:g}-{g['load'][-1] * 1e15:g} fF: largest deviation from the reference, %"]
    res = {}
    for way in WAYS:
        res[way] = _run(way, lambda: (TM.clk_q(net, sp, cnd, pts),
                                      TM.constraints(net, sp, cnd, list(TM.KINDS), list(p0),
                                                     only=("setup_rise", "hold_fall"))))
    ref = res["reference"]
    L.append("| numerics | " + " | ".join(KEYS) + " | setup_rise ps | hold_fall ps |")
    L.append("|---|" + "---:|" * (len(KEYS) + 2))
    for way in WAYS:
        q, c = res[way][0], res[way][1]
        dev = [max(abs(a[k] - b[k]) / abs(b[k]) * 100 for a, b in zip(q, ref[0])) for k in KEYS]
        cons = [c[k][(p0[0], p0[0])] * 1e12 for k in ("setup_rise", "hold_fall")]
        L.append(f"| {way} | " + " | ".join(f"{d:.2f}" for d in dev) + " | " + " | ".join(f"{x:.2f}" for x in cons) + " |")
    L.append("")
    L.append(f"Leakage per held state (pA) after each settle (bench: {E.LEAK_SETTLE * 1e6:g} us):")
    settles = (20e-9, 100e-9, 1.6e-6, E.LEAK_SETTLE, 5 * E.LEAK_SETTLE)
    rows = {}
    saved = E.LEAK_SETTLE, E.LEAK_AVG
    try:
        for st in settles:
            E.LEAK_SETTLE, E.LEAK_AVG = st, min(saved[1], st / 5)
            rows[st] = _run("product", lambda: E.leakage(net, sp, cnd))["leak"]
    finally:
        E.LEAK_SETTLE, E.LEAK_AVG = saved
    states = sorted(rows[settles[0]])
    L.append("| settle | " + " | ".join(f"CLK={a} D={b} Q={c}" for a, b, c in states) + " |")
    L.append("|---|" + "---:|" * len(states))
    for st in settles:
        L.append(f"| {st * 1e6:g} us | " + " | ".join(f"{rows[st][x] * 1e12:.1f}" for x in states) + " |")
    return L


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m ucfg.char.numerics", description=__doc__.splitlines()[0])
    p.add_argument("cell", nargs="?", default="ucf_cfgff_1")
    p.add_argument("--corner", default="tt")
    a = p.parse_args(argv)
    try:
        spec(a.cell)
        print("\n".join(compare(a.cell, a.corner)))
    except KitError as e:
        print(f"ucfg.char.numerics: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
