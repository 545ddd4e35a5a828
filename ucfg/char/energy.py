"""Energy per cycle (the thesis "A Radiation-Tolerant D Flip-Flop Designed for Low-Voltage Applications",
section 4.4 Power Consumption), leakage per state, and the passive pin energies/caps for Liberty.

Why buffers: a flop without local clock buffers takes its clock energy from the clock driver, not
from its own VDD; an ideal source returns on the falling ramp what it gave on the rising one, so it
would hide that cost. CLK and D are driven through kit sg13g2_buf_1 cells on their own supplies; the
same buffers with no cell behind them run beside it in the same deck, and their energy is subtracted.
"""
from __future__ import annotations

from dataclasses import replace

from .. import sim
from .. import spec as S
from ..sim import Netlist
from . import bench as B
from . import progress
from .spec import CellSpec, Cond

BUF = "sg13g2_buf_1"
WARM = 2          # cycles before the measured window (state settles)


def _d_pattern(alpha: float | None, ncyc: int, idle_val: int, warm: int = WARM) -> list[int]:
    """D value in each cycle: alpha=None -> held at idle_val; else changes in round(alpha*n) cycles
    of the measured window (D is 0 through the warm cycles)."""
    if alpha is None:
        return [idle_val] * (ncyc + warm + 1)
    nchg = max(1, round(alpha * ncyc))
    every = ncyc / nchg
    vals, v = [], 0
    chg = {warm + round(k * every) for k in range(nchg)}
    for k in range(ncyc + warm + 1):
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


def _buf_copy(i, net, spec, cnd, clk, d, load, with_dut, note, extra=""):
    n = B.nodes(spec, i)
    line = B.dut_line(net, spec, i, str(i)) if with_dut else f"* (buffers alone)\nR{i}q q{i} 0 1e9"
    more = "\n".join(x for x in ((B.loads(spec, i, load), extra) if with_dut else ()) if x)
    return B.template("buf_copy.sp").substitute(
        i=i, note=note, vdd=cnd.vdd, clk=n[spec.clock], d=n[spec.data], q=n[spec.out],
        clk_pwl=clk.pwl(), d_pwl=d.pwl(), buf=BUF, dut_line=line, load=B.f(load), extra=more)


def _idle_spec(spec, i, v, T, warm):
    """Idle cases of a cell with idle_ties (the chain: SE=1 through the warm cycles flushes the
    idle value into every bit, then SE=0 holds): those pins become PWL sources."""
    if not spec.idle_ties:
        return spec, ""
    ties, src = dict(spec.ties), []
    for k, (pin, lvl) in enumerate(spec.idle_ties.items()):
        v0 = v if spec.ties.get(pin) == "vdd" else 0.0
        v1 = v if lvl == "vdd" else 0.0
        ties[pin] = f"ti{k}_"
        w = B.Wave(v0).edge(warm * T, v1, 50e-12)
        src.append(f"V{i}ti{k} ti{k}_{i} 0 PWL({w.pwl()})")
    return replace(spec, ties=ties), "\n".join(src)


def energy(net: Netlist, spec: CellSpec, cnd: Cond, fclk=100e6, alphas=(0.1, 1.0), ncyc=20,
           load=1e-15, slew=50e-12, tag="") -> dict:
    """{case: {'cell','clk','d','total'}} in J per cycle; cases 'a0.1', 'a1', 'idle0', 'idle1';
    plus 'leak': {state: W} and 'leak_hold_per_bit' (W)."""
    v, T = cnd.vdd, 1 / fclk
    warm = spec.warm
    cases = [(f"a{a:g}", a, 0) for a in alphas] + [("idle0", None, 0), ("idle1", None, 1)]
    t0, t1 = warm * T + T / 8, (warm + ncyc) * T + T / 8
    out = {}
    for name, a, iv in cases:
        # a deck per case, the cell and its buffers alone side by side on the same stimulus: copies
        # share a deck's time steps, so a held case would be stepped through an active one's edges
        vals = _d_pattern(a, ncyc, iv, warm)
        body, meas = [], []
        for i, with_dut in enumerate((True, False)):
            clk, d = _waves(vals, T, v, slew)
            sp, extra = _idle_spec(spec, i, v, T, warm) if a is None else (spec, "")
            body.append(_buf_copy(i, net, sp, cnd, clk, d, load, with_dut, f"{name} dut={with_dut}", extra))
            meas += [B.m_integ(f"q{s}{i}", f"V{i}{s}", t0, t1) for s in ("dd", "bc", "bd")]
        deck = B.deck(f"energy {net.cell} {name} fclk {fclk:g}", net, cnd, body, meas, t1 + T / 8, tstep=10e-12,
                      extra=sim.dut_netlist(BUF).text)
        progress.line(net.cell, cnd.corner, "energy", f"case {name}, {ncyc} cycles at {fclk / 1e6:g} MHz, one transient")
        m = sim.cached_run(net.cell, cnd.corner, net, "energy", deck, B.names(meas), tag)
        e = {s: -v * (m[f"q{s}0"] - (m[f"q{s}1"] if s != "dd" else 0)) / ncyc for s in ("dd", "bc", "bd")}
        out[name] = {"cell": e["dd"], "clk": e["bc"], "d": e["bd"], "total": e["dd"] + e["bc"]}
        out[name + "_bit"] = {k: x / spec.bits for k, x in out[name].items()}
    out.update(leakage(net, spec, cnd, tag=tag))
    return out


# leakage bench: the state is set by clock edges LEAK_T apart (Q at 1 fF settles in well under a
# nanosecond at every corner; a chain shifts its idle value in with one edge per stage), then every
# source is held for LEAK_SETTLE and the supply current averaged over its last LEAK_AVG. Held states
# settle slowly: the nodes between stacked off transistors move by leakage alone, with time constants
# of microseconds (ucf_cfglat_1 at tt, state CLK=0 D=0 Q=0: 815 pA 20 ns after the last edge, 261 pA
# after 100 ns, 132 pA after 1.6 us, 126-128 pA from 5 to 200 us). LEAK_MAX_STEP lets the quiet hold
# take large steps (the edges are resolved by their breakpoints and the truncation error control;
# ucf_cfgchain_8's deck at ss: every held current the same to six digits at 50 and 200 ns, 53 -> 42 s).
LEAK_T = 4e-9
LEAK_SETTLE = 20e-6
LEAK_AVG = 4e-6
LEAK_MAX_STEP = 200e-9


def leakage(net: Netlist, spec: CellSpec, cnd: Cond, load=1e-15, slew=50e-12, tag="") -> dict:
    """{'leak': {(CLK, D, Q): W}, 'leak_hold_per_bit': W}: the supply current of each held state, ideal
    sources; one deck of its own. A copy per stored value q: the operating point holds q (every bit of
    a chain, bench.storage_ics) and one clock edge captures it (where the storage nodes cannot be found,
    a chain gets one edge per stage; then SE=0 as in its life), then the copy goes through the states one after
    the other, each held LEAK_SETTLE: CLK low with D = q, D moved, D back and CLK raised (it re-captures
    q), D moved (not for a latch: EN high makes it transparent). After the settle a state's current
    does not depend on the way it was reached (tests/test_char_equal.py holds it to five times the
    settle); a chain fills two copies instead of one per state."""
    v, T = cnd.vdd, LEAK_T
    # a chain whose operating point holds q in every bit (bench.storage_ics) needs one capture edge,
    # not one per stage
    ics = [B.storage_ics(net, spec, i, B.held_levels(spec, q), v) for i, q in enumerate((0, 1))]
    pre = 0 if None not in ics else max(spec.stages or (0,))
    tp = (pre + 1) * T
    body, meas, idx, tend = [], [], {}, 0.0
    for i, q in enumerate((0, 1)):
        clk = B.Wave(0)
        for k in range(pre + 1):
            clk.edge(k * T + T / 4, v, slew).edge(k * T + 3 * T / 4, 0, slew)
        d = B.Wave(q * v)
        t = tp                                   # the state (0, q, q) starts here
        states = [(0, q, q), (0, 1 - q, q), (1, q, q)] + ([] if spec.kind == "latch" else [(1, 1 - q, q)])
        for n, (ck, dv, _) in enumerate(states):
            if n == 1:
                d.edge(t, dv * v, slew)
            elif n == 2:                         # D back to q, then CLK up
                d.edge(t, q * v, slew)
                clk.edge(t + T / 2, v, slew)
                t += T
            elif n == 3:
                d.edge(t, dv * v, slew)
            t += LEAK_SETTLE
            meas.append(B.m_avg(f"il{i}_{n}", f"V{i}dd", t - LEAK_AVG, t))
            for j, (_, nd) in enumerate(B.out_nodes(spec, i)):
                meas.append(B.m_find(f"ql{i}_{n}_{j}", nd, t))
            idx[(ck, dv, q)] = (i, n)
            t += T / 2                           # the next state's first edge
        sp, extra = _idle_spec(spec, i, v, T, pre + 1)
        extra = "\n".join(x for x in (extra, *(ics[i] or [])) if x)
        body.append(B.ff_copy(i, net, sp, cnd, clk, d, load, f"leak Q={q}: states {states} in turn", extra))
        tend = max(tend, t)
    deck = B.deck(f"leakage {net.cell}", net, cnd, body, meas, tend + T, tmax=LEAK_MAX_STEP)
    progress.line(net.cell, cnd.corner, "leakage", f"{len(idx)} held states on 2 copies, one transient")
    m = sim.cached_run(net.cell, cnd.corner, net, "leakage", deck, B.names(meas), tag)
    leak = {}
    for (ck, dv, q), (i, n) in sorted(idx.items()):
        for k in range(1 + len(spec.outs)):
            if abs(m[f"ql{i}_{n}_{k}"] - q * v) > S.limit("wave.decide_rel") * v:
                raise RuntimeError(f"{net.cell}: leakage bench lost state CLK={ck} D={dv} Q={q} (output {k})")
        leak[(ck, dv, q)] = -v * m[f"il{i}_{n}"]
    hold = [leak[(0, q, q)] for q in (0, 1)]     # configuration hold: CLK parked low, D = Q
    return {"leak": leak, "leak_hold_per_bit": sum(hold) / len(hold) / spec.bits}


def passive(net: Netlist, spec: CellSpec, cnd: Cond, slews, tag="") -> dict:
    """Per slew, ideal ramps: CLK edges with D = Q (no output change) and D edges with CLK low.
    Returns {slew: {'clk_rise','clk_fall','d_rise','d_fall' (J), 'c_clk_rise', ... (F)}}.
    One deck per slew: copies in one deck share its time steps, so a copy would be stepped through
    every breakpoint of every other slew's edges (ucf_cfgchain_8 at tt: 335 s for the 7 slews in
    one deck)."""
    P = 2 * max(slews) * B.RAMP + 3e-9   # spacing between events (the slowest edge's, as in one deck)
    return {s: _passive_slew(net, spec, cnd, s, P, tag) for s in slews}


def _passive_slew(net, spec, cnd, s, P, tag=""):
    v = cnd.vdd
    # P: capture 1 (D=1 from the start); 2P CLK falls, 3P CLK rises (D=Q=1: passive), 4P CLK falls;
    # then D falls and rises while CLK is low (master only). The falling CLK edge is measured at 4P,
    # a whole cycle after the capture: at 2P its energy still depends on the state the operating
    # point left (ucf_s2cff_1 at tt: 4.42 fJ alone in a deck, 4.16 fJ beside another copy; 4.15 fJ
    # both at 4P)
    # (a chain: every bit holds 1 from the operating point, bench.storage_ics, so the clock edges
    # shift 1 into 1 and no output switches; left to the operating point, its bits held a mix and the
    # edges at P and 3P shifted it on)
    # the edges at P and 2P only set the state: linear ramps (two breakpoints instead of the driver
    # shape's twenty); the measured edges at 3P..6P keep the driver's shape
    clk = B.Wave(0).ramp(P, v, s).ramp(2 * P, 0, s).edge(3 * P, v, s).edge(4 * P, 0, s)
    d = B.Wave(v).edge(5 * P, 0, s).edge(6 * P, v, s)
    ics = B.storage_ics(net, spec, 0, B.held_levels(spec, 1), v) or []
    body = [B.ff_copy(0, net, spec, cnd, clk, d, 1e-15, f"passive slew {s:.3g}", "\n".join(ics))]
    meas = []
    for nm, t, src in (("clk_fall", 4 * P, "ck"), ("clk_rise", 3 * P, "ck"),
                       ("d_fall", 5 * P, "d"), ("d_rise", 6 * P, "d")):
        meas.append(B.m_integ(f"e{nm}0", "V0dd", t - P / 2, t + P / 2))
        meas.append(B.m_integ(f"c{nm}0", f"V0{src}", t - P / 2, t + P / 2))
    deck = B.deck(f"passive power {net.cell} slew {s:.4g}", net, cnd, body, meas, 7 * P, tmax=B.SEARCH_MAX_STEP)
    progress.line(net.cell, cnd.corner, "pin caps", f"slew {progress.ps(s)}, one transient")
    m = sim.cached_run(net.cell, cnd.corner, net, "passive", deck, B.names(meas), tag)
    r = {}
    for nm in ("clk_fall", "clk_rise", "d_fall", "d_rise"):
        r[nm] = -v * m[f"e{nm}0"]
        r["c_" + nm] = abs(m[f"c{nm}0"]) / v
    return r


# ---------------------------------------------------------------- combinational cells
def comb_static(net: Netlist, spec: CellSpec, cnd: Cond, slew=18.6e-12, tag="") -> dict:
    """Leakage per state (each arc's sensitizing state with its input at 0 and at 1) and the
    capacitance of every static (configuration) pin: it toggles with arc 0's state held, ideal
    ramp, charge from its source / VDD. {'leak': {state tuple: W}, 'caps': {pin: F}, 'e_static': {pin: J}}.
    The held states settle for LEAK_SETTLE (as in leakage()); the pin charges are read off charge
    meters, exact whatever step the quiet hold takes."""
    v = cnd.vdd
    P = 2e-9 + slew * B.RAMP
    body, meas, i = [], [], 0
    leak_idx, cap_idx = {}, {}
    tl = 6 * P + LEAK_SETTLE
    for arc in spec.arcs:
        for lvl in (0, 1):
            sp = B.with_arc(spec, arc.pin, arc.state)
            body.append(B.comb_copy(i, net, sp, cnd, B.Wave(lvl * v), 1e-15, f"leak {arc.pin}={lvl}"))
            meas.append(B.m_avg(f"il{i}", f"V{i}dd", tl - LEAK_AVG, tl))
            state = tuple(sorted(dict(arc.state, **{arc.pin: lvl}).items()))
            leak_idx[state] = i
            i += 1
    a0 = spec.arcs[0]
    for pin in spec.static:
        st = [(p, l) for p, l in a0.state if p != pin] + [(a0.pin, 0)]
        sp = B.with_arc(spec, pin, st)
        w = B.Wave(0).edge(P, v, slew).edge(3 * P, 0, slew)
        body.append(B.comb_copy(i, net, sp, cnd, w, 1e-15, f"static pin {pin}"))
        for nm, t in (("rise", P), ("fall", 3 * P)):
            meas.append(B.m_integ(f"c{nm}{i}", f"V{i}a", t - P / 2, t + 1.5 * P))
            meas.append(B.m_integ(f"e{nm}{i}", f"V{i}dd", t - P / 2, t + 1.5 * P))
        cap_idx[pin] = i
        i += 1
    deck = B.deck(f"static {net.cell}", net, cnd, body, meas, tl + P, tstep=5e-12, tmax=LEAK_MAX_STEP)
    progress.line(net.cell, cnd.corner, "leakage, static pin caps", f"{i} copies, one transient")
    m = sim.cached_run(net.cell, cnd.corner, net, "static", deck, B.names(meas), tag)
    leak = {st: -v * m[f"il{j}"] for st, j in leak_idx.items()}
    caps = {p: (abs(m[f"crise{j}"]) + abs(m[f"cfall{j}"])) / 2 / v for p, j in cap_idx.items()}
    est = {p: (-v * m[f"erise{j}"] - v * m[f"efall{j}"]) / 2 for p, j in cap_idx.items()}
    return {"leak": leak, "caps": caps, "e_static": est}
