"""The faster characterization gives the former method's answers (issue 12's equality), and its numerics
agree with a converged reference.

Former method, same numerics: a clock-to-Q deck per clock slew (now one deck for the table, the slews
in turn), every slew's passive copy in one deck (now a deck per slew), pulse-width and setup/hold
searches without a guess (now from the committed table), probes whose first edge switches the cell
(now the operating point holds the stored value and the storing edges are linear ramps), a chain's
outputs clocked into place (now held by the operating point), clock-to-Q and passive decks whose
state-setting edges (clock falls, D) have the driver's shape (now linear ramps), search probes and
passive decks at a 200 ps step bound (now 1 ns): the same values within spec/limits.toml [char] equal_*
(the issue's 1 ps, 1 % and 2 %; a transition within 1 % or [char] transition_floor_ps, whichever is
larger: a fast edge is read between time steps). Numerics (trapezoidal integration, step bounds of
100 ps where transitions are read, 1 ns in search probes, charge meters) against gear integration at
reltol 1e-6 with a 2 ps step bound on the same decks: the same limits, setup and hold within the
search's resolution. On ucf_s2cff_1 (a flop)
and ucf_rmux2_1 (a mux), a few table points, each run cold in its own cache namespace."""
import time

import pytest
from conftest import extracted

from ucfg import sim, spec as S
from ucfg.char import bench as B, energy as E, timing as TM
from ucfg.char.spec import cond, grid, spec

FLOP, MUX = "ucf_s2cff_1", "ucf_rmux2_1"
VDD = cond("tt").vdd
DELAY_REL = S.limit("char.equal_delay_rel")
ENERGY_REL = S.limit("char.equal_energy_rel")
CONSTRAINT_S = S.limit("char.equal_constraint_ps") * 1e-12
TR_FLOOR_S = S.limit("char.transition_floor_ps") * 1e-12
FLOORS = {"tr_rise": TR_FLOOR_S, "tr_fall": TR_FLOOR_S}


def _cold(fn, tag):
    sim.set_namespace(f"eq{tag}{time.time_ns()}")
    try:
        return fn()
    finally:
        sim.set_namespace("")


def _close(a, b, rel, floor=0.0):
    return abs(a - b) <= max(rel * abs(b), floor)


def _same_points(new, old, keys, rels, floors=None):
    """Every point of two result lists: each key within its relative limit or its absolute floor
    (transitions: [char] transition_floor_ps; internal energies: [char] energy_floor_rel_cv2 of the
    point's load C V^2)."""
    floors = floors or {}
    for x, y in zip(new, old):
        assert (x["slew"], x["load"]) == (y["slew"], y["load"])
        for k in keys:
            floor = floors.get(k, 0.0)
            if k.startswith("e_"):
                floor = S.limit("char.energy_floor_rel_cv2") * x["load"] * VDD ** 2
            assert _close(x[k], y[k], rels[k], floor), (k, x["slew"], x["load"], x[k], y[k])


REL = {"rise": DELAY_REL, "fall": DELAY_REL, "tr_rise": DELAY_REL, "tr_fall": DELAY_REL,
       "e_rise": ENERGY_REL, "e_fall": ENERGY_REL}


@pytest.fixture(scope="module")
def flop():
    extracted(FLOP)
    g = grid("tt")
    return sim.dut_netlist(FLOP), spec(FLOP), cond("tt"), g


def test_clk_q_table_in_one_deck_equals_a_deck_per_clock_slew(flop):
    net, sp, cnd, g = flop
    slews, loads = [g["slew"][0], g["slew"][4]], [g["load"][0], g["load"][6]]
    pts = [(s, c) for s in slews for c in loads]
    new = _cold(lambda: TM.clk_q(net, sp, cnd, pts), "clkq1")
    old = _cold(lambda: [r for s in slews for r in TM.clk_q(net, sp, cnd, [p for p in pts if p[0] == s])], "clkqn")
    _same_points(new, old, REL, REL, FLOORS)


def _passive_one_deck(net, spec, cnd, slews):
    """The former passive bench: every slew's copy in one deck (tests' copy of the former code)."""
    v = cnd.vdd
    P = 2 * max(slews) * B.RAMP + 3e-9
    body, meas = [], []
    for i, s in enumerate(slews):
        clk = B.Wave(0).edge(P, v, s).edge(2 * P, 0, s).edge(3 * P, v, s).edge(4 * P, 0, s)
        d = B.Wave(v).edge(5 * P, 0, s).edge(6 * P, v, s)
        body.append(B.ff_copy(i, net, spec, cnd, clk, d, 1e-15, f"passive slew {s:.3g}"))
        for nm, t, src in (("clk_fall", 2 * P, "ck"), ("clk_rise", 3 * P, "ck"),
                           ("d_fall", 5 * P, "d"), ("d_rise", 6 * P, "d")):
            meas.append(B.m_integ(f"e{nm}{i}", f"V{i}dd", t - P / 2, t + P / 2))
            meas.append(B.m_integ(f"c{nm}{i}", f"V{i}{src}", t - P / 2, t + P / 2))
    m = sim.cached_run(net.cell, cnd.corner, net, "passive_old", B.deck("passive one deck", net, cnd, body, meas, 7 * P),
                       B.names(meas))
    return {s: {**{nm: -v * m[f"e{nm}{i}"] for nm in ("clk_fall", "clk_rise", "d_fall", "d_rise")},
                **{"c_" + nm: abs(m[f"c{nm}{i}"]) / v for nm in ("clk_fall", "clk_rise", "d_fall", "d_rise")}}
            for i, s in enumerate(slews)}


def test_passive_deck_per_slew_equals_one_deck(flop):
    net, sp, cnd, g = flop
    slews = [g["slew"][0], g["slew"][6]]
    new = _cold(lambda: E.passive(net, sp, cnd, slews), "pas1")
    old = _cold(lambda: _passive_one_deck(net, sp, cnd, slews), "pasn")
    for s in slews:
        for k, x in new[s].items():
            assert _close(x, old[s][k], ENERGY_REL), (s, k, x, old[s][k])


def test_pulse_width_from_the_committed_table_equals_the_search_without(flop):
    net, sp, cnd, g = flop
    from ucfg.char import liberty
    slews = g["cslew"][:2]
    prior = liberty.prior_pulse_widths(FLOP, "tt", g["cslew"])
    assert set(prior) == {"high", "low"}
    new = _cold(lambda: TM.min_pulse(net, sp, cnd, slews, only=("high",), guesses=prior), "mpwg")
    old = _cold(lambda: TM.min_pulse(net, sp, cnd, slews, only=("high",)), "mpw0")
    for s in slews:
        assert abs(new["high"][s] - old["high"][s]) <= CONSTRAINT_S, (s, new["high"][s], old["high"][s])


def _former_probes(monkeypatch):
    """The former probes: the edges that store a state shaped like the tested ones (no linear ramps)
    and no operating point holding the stored value (bench.storage_ics finds nothing), so the first
    edge switches the cell and a chain's outputs are clocked into place by fill edges."""
    monkeypatch.setattr(B.Wave, "ramp", B.Wave.edge)
    monkeypatch.setattr(B, "storage_ics", lambda *a, **k: None)


def test_probes_from_the_held_state_equal_the_former_probes(flop, monkeypatch):
    net, sp, cnd, g = flop
    slews = g["cslew"][:1]
    kinds = ("setup_fall", "hold_rise")
    run = lambda: (TM.constraints(net, sp, cnd, list(TM.KINDS), slews, only=kinds),
                   TM.min_pulse(net, sp, cnd, slews, only=("high", "low")))
    new = _cold(run, "held")
    _former_probes(monkeypatch)
    old = _cold(run, "former")
    monkeypatch.undo()
    for k in kinds:
        for p, x in new[0][k].items():
            assert abs(x - old[0][k][p]) <= CONSTRAINT_S, (k, p, x, old[0][k][p])
    for ph in ("high", "low"):
        for s, x in new[1][ph].items():
            assert abs(x - old[1][ph][s]) <= CONSTRAINT_S, (ph, s, x, old[1][ph][s])


def test_constraint_from_the_committed_table_equals_the_search_without(flop):
    net, sp, cnd, g = flop
    from ucfg.char import liberty
    slews = g["cslew"][1:2]
    kinds = ("setup_rise", "hold_fall")
    prior = liberty.prior_constraints(FLOP, "tt", g["cslew"]).get(sp.data, {})
    assert set(kinds) <= set(prior)
    new = _cold(lambda: TM.constraints(net, sp, cnd, list(TM.KINDS), slews, only=kinds, guesses=prior), "consg")
    old = _cold(lambda: TM.constraints(net, sp, cnd, list(TM.KINDS), slews, only=kinds), "cons0")
    for k in kinds:
        for p, x in new[k].items():
            assert abs(x - old[k][p]) <= CONSTRAINT_S, (k, p, x, old[k][p])


def test_chain_clk_q_from_the_held_state_equals_the_filled_chain(monkeypatch):
    """ucf_cfgchain_8's clock-to-Q deck: outputs held one shift before the pattern by the operating
    point and one store edge, against the former fill edge per stage; every output's delays,
    transitions and the edges' energies."""
    cell = "ucf_cfgchain_8"
    extracted(cell)
    net, sp, cnd, g = sim.dut_netlist(cell), spec(cell), cond("tt"), grid("tt")
    assert B.storage_ics(net, sp, 0, B.held_levels(sp, 1, alternate=True), VDD)
    pts = [(g["slew"][0], g["load"][0]), (g["slew"][3], g["load"][0])]
    new = _cold(lambda: TM.clk_q(net, sp, cnd, pts), "chainic")
    _former_probes(monkeypatch)
    old = _cold(lambda: TM.clk_q(net, sp, cnd, pts), "chainfill")
    monkeypatch.undo()
    _same_points(new, old, REL, REL, FLOORS)
    for x, y in zip(new, old):
        for pin, r in x["outs"].items():
            for k in ("dl_rise", "dl_fall"):
                assert _close(r[k], y["outs"][pin][k], DELAY_REL), (pin, k, r[k], y["outs"][pin][k])
            for k in ("tr_rise", "tr_fall"):
                assert _close(r[k], y["outs"][pin][k], DELAY_REL, TR_FLOOR_S), (pin, k, r[k], y["outs"][pin][k])


def _driver_shaped_state_edges(monkeypatch):
    """The former clock-to-Q and passive decks: the edges that only set a state (clock falls, D, the
    store edge) shaped like the measured ones instead of linear ramps; the operating point still holds
    the stored value."""
    monkeypatch.setattr(B.Wave, "ramp", B.Wave.edge)


def test_clk_q_with_ramped_state_edges_equals_driver_shaped_ones(flop, monkeypatch):
    """A flop's clock-to-Q deck with linear ramps for the clock falls and the D edges against the same
    deck with every edge driver-shaped: delays, transitions and the edges' internal energies, at the
    fastest and a slow clock slew, the smallest and the largest load."""
    net, sp, cnd, g = flop
    pts = [(s, c) for s in (g["slew"][0], g["slew"][5]) for c in (g["load"][0], g["load"][6])]
    new = _cold(lambda: TM.clk_q(net, sp, cnd, pts), "clkqramp")
    _driver_shaped_state_edges(monkeypatch)
    old = _cold(lambda: TM.clk_q(net, sp, cnd, pts), "clkqshaped")
    monkeypatch.undo()
    _same_points(new, old, REL, REL, FLOORS)


def test_search_probes_at_a_1ns_step_bound_equal_the_former_200ps(flop, monkeypatch):
    """Setup/hold and pulse-width searches with the probes' 1 ns step bound (bench.SEARCH_MAX_STEP)
    against the same searches at the former 200 ps (bench.MAX_STEP): at the slowest clock and data
    slews, where the probes' quiet stretches are longest, and at the fastest; no committed guess."""
    net, sp, cnd, g = flop
    assert B.SEARCH_MAX_STEP > B.MAX_STEP
    slews = [g["cslew"][0], g["cslew"][3]]
    kinds = ("setup_fall", "hold_rise")
    run = lambda: (TM.constraints(net, sp, cnd, list(TM.KINDS), slews, only=kinds),
                   TM.min_pulse(net, sp, cnd, slews, only=("low",)))
    new = _cold(run, "step1n")
    monkeypatch.setattr(B, "SEARCH_MAX_STEP", B.MAX_STEP)
    old = _cold(run, "step200p")
    monkeypatch.undo()
    for k in kinds:
        assert len(new[0][k]) == len(slews) ** 2
        for p, x in new[0][k].items():
            assert abs(x - old[0][k][p]) <= CONSTRAINT_S, (k, p, x, old[0][k][p])
    for s, x in new[1]["low"].items():
        assert abs(x - old[1]["low"][s]) <= CONSTRAINT_S, ("low", s, x, old[1]["low"][s])


def _comb_deck_per_slew(net, spec, cnd, arc, points):
    """The former combinational bench: one deck per input slew, a copy per load (tests' copy of the
    former code, charge windows clipped to the deck's end as `.meas INTEG` did; its settling time is
    today's, timing.SETTLE_OHM, so that the decks' arrangement alone is compared)."""
    v = cnd.vdd
    sp = B.with_arc(spec, arc.pin, arc.state)
    out = []
    for s in sorted({s for s, _ in points}):
        pts = [p for p in points if p[0] == s]
        r, lmax = s * B.RAMP, max(c for _, c in pts)
        half = r + 0.5e-9 + lmax * TM.SETTLE_OHM
        e1 = 0.2e-9 + r
        e2 = e1 + half
        tstop = e2 + half - r / 2
        body, meas = [], []
        for i, (_, c) in enumerate(pts):
            body.append(B.comb_copy(i, net, sp, cnd, B.Wave(0).edge(e1, v, s).edge(e2, 0, s), c, f"load {c:.4g}"))
            for e, d in ((e1, "RISE"), (e2, "FALL")):
                nm = d.lower()
                lo, hi = (0.2 * v, 0.8 * v) if d == "RISE" else (0.8 * v, 0.2 * v)
                w = (e - r / 2 - 1e-12, min(e + half - r / 2 - 20e-12, tstop))
                meas += [B.m_delay(f"dl_{nm}{i}", f"d{i}", d, f"q{i}", d, e - r, v / 2),
                         B.m_delay(f"tr_{nm}{i}", f"q{i}", d, f"q{i}", d, e - r, lo, hi),
                         B.m_integ(f"q_{nm}{i}", f"V{i}dd", *w)]
        m = sim.cached_run(net.cell, cnd.corner, net, "comb_old", B.deck("comb per slew", net, cnd, body, meas, tstop),
                           B.names(meas))
        out += [{"slew": s, "load": c, "rise": m[f"dl_rise{i}"], "fall": m[f"dl_fall{i}"],
                 "tr_rise": abs(m[f"tr_rise{i}"]), "tr_fall": abs(m[f"tr_fall{i}"]),
                 "e_rise": -v * m[f"q_rise{i}"] - c * v * v, "e_fall": -v * m[f"q_fall{i}"]}
                for i, (_, c) in enumerate(pts)]
    return out


def test_mux_table_in_a_deck_per_load_equals_a_deck_per_input_slew():
    extracted(MUX)
    net, sp, cnd, g = sim.dut_netlist(MUX), spec(MUX), cond("tt"), grid("tt")
    pts = [(s, c) for s in (g["slew"][0], g["slew"][5]) for c in (g["load"][0], g["load"][6])]
    arc = sp.arcs[1]
    new = _cold(lambda: TM.comb_arc(net, sp, cnd, arc, pts), "comb1")
    old = _cold(lambda: _comb_deck_per_slew(net, sp, cnd, arc, pts), "combn")
    by = {(r["slew"], r["load"]): r for r in old}
    _same_points(new, [by[(r["slew"], r["load"])] for r in new], REL, REL, FLOORS)


# ---------------------------------------------------------------- numerics vs a converged reference
CONVERGED = ".option method=gear reltol=1e-6"


def _converged(monkeypatch):
    """The same decks with gear integration at reltol 1e-6 and a 2 ps step bound (probes too)."""
    orig = B.deck

    def deck(*a, **k):
        k["tmax"], k["options"] = 2e-12, CONVERGED.removeprefix(".option ")
        return orig(*a, **k)
    monkeypatch.setattr(B, "deck", deck)
    monkeypatch.setattr(B, "MAX_STEP", 2e-12)
    monkeypatch.setattr(B, "SEARCH_MAX_STEP", 2e-12)


def test_flop_numerics_against_a_converged_reference(flop, monkeypatch):
    net, sp, cnd, g = flop
    pts = [(g["slew"][0], g["load"][0]), (g["slew"][0], g["load"][3])]
    kinds = ("setup_rise", "hold_fall")
    run = lambda: (TM.clk_q(net, sp, cnd, pts),
                   TM.constraints(net, sp, cnd, list(TM.KINDS), g["cslew"][:1], only=kinds))
    new = _cold(run, "num")
    _converged(monkeypatch)
    ref = _cold(run, "conv")
    monkeypatch.undo()
    _same_points(new[0], ref[0], REL, REL, FLOORS)
    for k in kinds:
        for p, x in new[1][k].items():
            assert abs(x - ref[1][k][p]) <= CONSTRAINT_S, (k, p, x, ref[1][k][p])


def test_mux_numerics_against_a_converged_reference(monkeypatch):
    extracted(MUX)
    net, sp, cnd, g = sim.dut_netlist(MUX), spec(MUX), cond("tt"), grid("tt")
    pts = [(g["slew"][1], g["load"][0]), (g["slew"][1], g["load"][4])]
    arc = sp.arcs[0]
    new = _cold(lambda: TM.comb_arc(net, sp, cnd, arc, pts), "mnum")
    _converged(monkeypatch)
    ref = _cold(lambda: TM.comb_arc(net, sp, cnd, arc, pts), "mconv")
    monkeypatch.undo()
    _same_points(new, ref, REL, REL, FLOORS)


def test_leakage_is_settled(flop):
    """A held state's supply current after the bench's settle equals the one after five times as long,
    within the energy limit (the nodes between stacked off transistors settle in microseconds)."""
    net, sp, cnd, _ = flop
    new = _cold(lambda: E.leakage(net, sp, cnd), "leak")
    settle, avg = E.LEAK_SETTLE, E.LEAK_AVG
    try:
        E.LEAK_SETTLE, E.LEAK_AVG = 5 * settle, 5 * avg
        longer = _cold(lambda: E.leakage(net, sp, cnd), "leak5")
    finally:
        E.LEAK_SETTLE, E.LEAK_AVG = settle, avg
    for st, w in new["leak"].items():
        assert _close(w, longer["leak"][st], ENERGY_REL), (st, w, longer["leak"][st])
