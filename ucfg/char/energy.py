"""Energy per cycle (thesis 4.4), leakage per state, and the passive pin energies/caps for Liberty.

Why buffers: a flop without local clock buffers takes its clock energy from the clock driver, not
from its own VDD; an ideal source returns on the falling ramp what it gave on the rising one, so it
would hide that cost. CLK and D are driven through kit sg13g2_buf_1 cells on their own supplies; the
same buffers with no cell behind them run beside it in the same deck, and their energy is subtracted.
"""
from __future__ import annotations

from .. import sim
from ..sim import Netlist
from . import bench as B
from .spec import CellSpec, Cond

BUF = "sg13g2_buf_1"
WARM = 2          # cycles before the measured window (state settles)


def _d_pattern(alpha: float | None, ncyc: int, idle_val: int) -> list[int]:
    """D value in each cycle: alpha=None -> held at idle_val; else changes in round(alpha*n) cycles."""
    if alpha is None:
        return [idle_val] * (ncyc + WARM + 1)
    nchg = max(1, round(alpha * ncyc))
    every = ncyc / nchg
    vals, v = [], 0
    chg = {WARM + round(k * every) for k in range(nchg)}
    for k in range(ncyc + WARM + 1):
        if k in chg:
            v = 1 - v
        vals.append(v)
    return vals


def _waves(vals, T, v, slew):
    # D changes at k*T; CLK rises at k*T + T/4 and falls at k*T + 3T/4
    clk, d = B.Wave(0), B.Wave(vals[0] * v)
    for k, val in enumerate(vals):
        clk.edge(k * T + T / 4, v, slew).edge(k * T + 3 * T / 4, 0, slew)
        if k and val != vals[k - 1]:
            d.edge(k * T, val * v, slew)
    return clk, d


def _buf_copy(i, net, spec, cnd, clk, d, load, with_dut, note):
    n = B.nodes(spec, i)
    line = B.dut_line(net, spec, i, str(i)) if with_dut else f"* (buffers alone)\nR{i}q q{i} 0 1e9"
    return B.template("buf_copy.sp").substitute(
        i=i, note=note, vdd=cnd.vdd, clk=n[spec.clock], d=n[spec.data], q=n[spec.out],
        clk_pwl=clk.pwl(), d_pwl=d.pwl(), buf=BUF, dut_line=line, load=B.f(load))


def energy(net: Netlist, spec: CellSpec, cnd: Cond, fclk=100e6, alphas=(0.1, 1.0), ncyc=20,
           load=1e-15, slew=50e-12, tag="") -> dict:
    """{case: {'cell','clk','d','total'}} in J per cycle; cases 'a0.1', 'a1', 'idle0', 'idle1';
    plus 'leak': {state: W} and 'leak_hold_per_bit' (W)."""
    v, T = cnd.vdd, 1 / fclk
    cases = [(f"a{a:g}", a, 0) for a in alphas] + [("idle0", None, 0), ("idle1", None, 1)]
    body, meas, idx = [], [], {}
    t0, t1 = WARM * T + T / 8, (WARM + ncyc) * T + T / 8
    i = 0
    for name, a, iv in cases:
        vals = _d_pattern(a, ncyc, iv)
        for with_dut in (True, False):
            clk, d = _waves(vals, T, v, slew)
            body.append(_buf_copy(i, net, spec, cnd, clk, d, load, with_dut, f"{name} dut={with_dut}"))
            for s in ("dd", "bc", "bd"):
                meas.append(B.m_integ(f"q{s}{i}", f"V{i}{s}", t0, t1))
            idx[(name, with_dut)] = i
            i += 1
    # leakage: ideal sources, state (CLK, D, Q) held after a capturing edge
    leak_idx = {}
    tl = t1 + T / 8
    for ck in (0, 1):
        for dv in (0, 1):
            for q in (0, 1):
                # capture q, then park CLK (a high CLK re-captures the same q) and move D
                clk = B.Wave(0).edge(T / 4, v, slew).edge(3 * T / 4, 0, slew)
                if ck:
                    clk.edge(T, v, slew)
                d = B.Wave(q * v)
                if dv != q:
                    d.edge(1.25 * T, dv * v, slew)
                body.append(B.ff_copy(i, net, spec, cnd, clk, d, load, f"leak CLK={ck} D={dv} Q={q}"))
                meas.append(B.m_avg(f"il{i}", f"V{i}dd", tl - 5e-9, tl))
                meas.append(B.m_find(f"ql{i}", f"q{i}", tl))
                leak_idx[(ck, dv, q)] = i
                i += 1
    deck = B.deck(f"energy {net.cell} fclk {fclk:g}", net, cnd, body, meas, tl, tstep=10e-12,
                  extra=sim.dut_netlist(BUF).text)
    print(f"[char] {net.cell} {cnd.corner} energy {i} copies", flush=True)
    m = sim.cached_run(net.cell, cnd.corner, net, "energy", deck, [x.split()[2] for x in meas], tag)
    out = {}
    for name, _, _ in cases:
        a, b = idx[(name, True)], idx[(name, False)]
        e = {s: -v * (m[f"q{s}{a}"] - (m[f"q{s}{b}"] if s != "dd" else 0)) / ncyc
             for s in ("dd", "bc", "bd")}
        out[name] = {"cell": e["dd"], "clk": e["bc"], "d": e["bd"], "total": e["dd"] + e["bc"]}
    leak = {}
    for (ck, dv, q), j in leak_idx.items():
        if abs(m[f"ql{j}"] - q * v) > 0.5 * v:
            raise RuntimeError(f"leakage bench lost state CLK={ck} D={dv} Q={q}")
        leak[(ck, dv, q)] = -v * m[f"il{j}"]
    out["leak"] = leak
    hold = [leak[(0, q, q)] for q in (0, 1)]     # configuration hold: CLK parked low, D = Q
    out["leak_hold_per_bit"] = sum(hold) / len(hold) / spec.bits
    return out


def passive(net: Netlist, spec: CellSpec, cnd: Cond, slews, tag="") -> dict:
    """Per slew, ideal ramps: CLK edges with D = Q (no output change) and D edges with CLK low.
    Returns {slew: {'clk_rise','clk_fall','d_rise','d_fall' (J), 'c_clk_rise', ... (F)}}."""
    v = cnd.vdd
    rmax = max(slews) * B.RAMP
    P = 2 * rmax + 3e-9            # spacing between events
    body, meas = [], []
    for i, s in enumerate(slews):
        # t0: capture 1 (D=1 from the start); then CLK fall, CLK rise (D=Q=1: passive);
        # then D falls and rises while CLK is low (master only)
        clk = B.Wave(0).edge(P, v, s).edge(2 * P, 0, s).edge(3 * P, v, s).edge(4 * P, 0, s)
        d = B.Wave(v).edge(5 * P, 0, s).edge(6 * P, v, s)
        body.append(B.ff_copy(i, net, spec, cnd, clk, d, 1e-15, f"passive slew {s:.3g}"))
        for nm, t, src in (("clk_fall", 2 * P, "ck"), ("clk_rise", 3 * P, "ck"),
                           ("d_fall", 5 * P, "d"), ("d_rise", 6 * P, "d")):
            meas.append(B.m_integ(f"e{nm}{i}", f"V{i}dd", t - P / 2, t + P / 2))
            meas.append(B.m_integ(f"c{nm}{i}", f"V{i}{src}", t - P / 2, t + P / 2))
    deck = B.deck(f"passive power {net.cell}", net, cnd, body, meas, 7 * P)
    print(f"[char] {net.cell} {cnd.corner} passive {len(slews)} slews", flush=True)
    m = sim.cached_run(net.cell, cnd.corner, net, "passive", deck, [x.split()[2] for x in meas], tag)
    out = {}
    for i, s in enumerate(slews):
        r = {}
        for nm in ("clk_fall", "clk_rise", "d_fall", "d_rise"):
            r[nm] = -v * m[f"e{nm}{i}"]
            r["c_" + nm] = abs(m[f"c{nm}{i}"]) / v
        out[s] = r
    return out
