"""The constraint search (false position on the probes' score, from a guess predicted from the
grid) gives the bisection's answers within its resolution with fewer transients: on ucf_s2cff_1's
extraction at tt, a few table points, both methods run cold (each in its own cache namespace)."""
import time

import pytest
from conftest import extracted

from ucfg import sim, spec as S
from ucfg.char import timing as TM
from ucfg.char.spec import cond, grid, spec

CELL = "ucf_s2cff_1"


def _old_point(orig):
    def point(self, *a, score=None, guess=None, **k):     # bisection, no score, no guess
        return orig(self, *a, **k)
    return point


def _run(monkeypatch, method, fn):
    sim.set_namespace(f"t{method}{time.time_ns()}")
    if method == "old":
        monkeypatch.setattr(TM._Prober, "point", _old_point(TM._Prober.point))
    before = sum(v[0] for v in sim.TALLY.values())
    try:
        r = fn()
    finally:
        monkeypatch.undo()
        sim.set_namespace("")
    return r, sum(v[0] for v in sim.TALLY.values()) - before


@pytest.fixture(scope="module")
def setup():
    extracted(CELL)
    return sim.dut_netlist(CELL), spec(CELL), cond("tt"), grid("tt")["cslew"][:2]


def test_constraints_equal_the_bisection_with_fewer_transients(setup, monkeypatch):
    net, sp, cnd, slews = setup
    run = lambda: TM.constraints(net, sp, cnd, list(TM.KINDS), slews, only=("setup_rise", "hold_fall"))
    new, n_new = _run(monkeypatch, "new", run)
    old, n_old = _run(monkeypatch, "old", run)
    res = S.limit("char.bisection_res_ps") * 1e-12
    for kind in ("setup_rise", "hold_fall"):
        assert set(new[kind]) == set(old[kind]) and len(new[kind]) == 4
        for pt in new[kind]:
            assert abs(new[kind][pt] - old[kind][pt]) <= res, (kind, pt, new[kind][pt], old[kind][pt])
    assert n_new < n_old, (n_new, n_old)


def test_search_on_unequal_inputs_finds_the_boundary_from_either_side():
    """_search alone, on a made-up push-out that grows exponentially below a boundary x0 (lost
    further down): the smallest passing margin within RES above x0, with the guess above, below or
    absent, and with the boundary near either end of the bracket."""
    import math
    res = TM.RES
    for x0 in (-400e-12, 37e-12, 2.3e-9):
        for guess in (None, x0 + 25e-12, x0 - 25e-12):
            def judge(x):
                e = -(x - x0) / 10e-12
                if e > math.log(5):
                    return False, None
                s = math.log(max(math.exp(e), 1e-6))
                return s <= 0, s
            got = TM._search(judge, -0.5e-9, 2.5e-9, judge(2.5e-9)[1], guess)
            assert x0 <= got <= x0 + res, (x0, guess, got)


def test_committed_liberty_gives_every_constraint_point_as_a_guess():
    """prior_constraints reads the committed group's setup/hold tables on the grid: every point of
    every kind, and the first entries as the datasheet's own Liberty reader gives them (ns)."""
    from ucfg import datasheet
    from ucfg.char import liberty
    g = grid("tt")["cslew"]
    p = liberty.prior_constraints(CELL, "tt", g)
    assert set(p) == {"D"} and all(len(p["D"][k]) == 16 for k in TM.KINDS)
    arcs = {a["type"]: a for a in datasheet.liberty_cell(datasheet.lib_path("tt"), CELL)["arcs"]}
    for what in ("setup", "hold"):
        for e in ("rise", "fall"):
            assert p["D"][f"{what}_{e}"][(g[0], g[0])] == pytest.approx(arcs[f"{what}_rising"][e] * 1e-9, abs=1e-15)
    # a grid the file was not made on gives no guess
    assert liberty.prior_constraints(CELL, "tt", [x * 1.01 for x in g]) == {}
