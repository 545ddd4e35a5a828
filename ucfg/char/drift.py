"""`ucfg setup-drift`: the method of the thesis "A Radiation-Tolerant D Flip-Flop Designed for
Low-Voltage Applications", section 4.2 Setup Time.

D changes every other cycle on an exact 1/fclk time base; the clock period is 1/fclk + step
(setup) or 1/fclk - step (hold), so the clock edge moves one step per cycle against the data edges.
Each data edge is a test at its own margin. Same-direction tests are four cycles (4 steps) apart, so
four copies offset by one step each run side by side: the result has one-step resolution per
direction. The range comes from a bisection at the same slew: from the capture boundary's far side
(minus the other check's library value) to just past the library value, so it holds the boundary and
the +10 % point; the clock-to-Q the +10 % is taken against is read with D 1 ns beyond the range's
top (the sweep's top itself is not settled: ucf_cfgff_1 D rise at tt, 229 ps there, 223 ps 58 ps
further). The range is swept at a coarse step (4 ps) first, then at the asked step from one coarse
step below each boundary found to just past it (drift(), _windows). Q is read from the waveform
(wrdata in build/), not from .meas. Each run has its own folder, named by every parameter its deck
depends on (_rundir).
"""
from __future__ import annotations

import hashlib

from .. import paths, sim
from .. import spec as S
from ..kit import KitError
from . import bench as B
from . import progress
from . import timing as TM
from .spec import cond, spec

SLEW = 18.6e-12


def _copies(net, sp, cnd, mode, fclk, step, starts, nedges):
    """starts: {direction: first margin}; returns (body, plan) with plan[i] = (dir, [(margin, tclk, new D)])."""
    v, Td = cnd.vdd, 1 / fclk
    Tc = Td + step if mode == "setup" else Td - step
    body, plan = [], []
    i = 0
    for dirn, m0 in starts.items():
        for n in range(4):
            m = m0 + n * step
            off_d = 3 * Td            # D edge j at off_d + 2 j Td; clock edge 2j+2 tests it
            # setup: tclk - tD = m + 2 j step;  hold: tD - tclk = m + 2 j step
            off_c = Td + m - 2 * step if mode == "setup" else Td + 2 * step - m
            clk, d = B.Wave(0), B.Wave(0)
            tests, val = [], 0
            for k in range(2 * nedges + 3):
                tc = off_c + k * Tc
                clk.edge(tc, v, SLEW).edge(tc + Tc / 2, 0, SLEW)
            for j in range(nedges):
                val = 1 - val
                d.edge(off_d + 2 * j * Td, val * v, SLEW)
                tests.append((m + 2 * j * step, off_c + (2 * j + 2) * Tc, val, 2 * j + 2))
            body.append(B.ff_copy(i, net, sp, cnd, clk, d, TM.CLOAD,
                                  f"{mode} drift {dirn} start {m * 1e12:.2f} ps"))
            plan.append((dirn, tests, Tc))
            i += 1
    return body, plan


def _read(path, n):
    t, q = [], [[] for _ in range(n)]
    for line in open(path):
        p = line.split()
        if not p or not p[0][0].isdigit() and p[0][0] != "-":
            continue
        t.append(float(p[0]))
        for k in range(n):
            q[k].append(float(p[1 + k]))
    return t, q


def _at(t, y, x):
    import bisect
    k = min(max(bisect.bisect_left(t, x), 1), len(t) - 1)
    t0, t1 = t[k - 1], t[k]
    return y[k - 1] + (y[k] - y[k - 1]) * (x - t0) / (t1 - t0 or 1)


def _cross(t, y, lvl, t0, t1):
    import bisect
    k = bisect.bisect_left(t, t0)
    while k < len(t) and t[k] <= t1:
        if k and (y[k - 1] - lvl) * (y[k] - lvl) <= 0 and y[k] != y[k - 1]:
            return t[k - 1] + (lvl - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])
        k += 1
    return None


MARGIN = 25e-12      # swept beyond each end of the library bracket


def _ranges(lib, mode, span):
    """{direction: (first margin, last margin)}. 'Eventually correct' has one capture boundary per D
    direction; it lies between -hold and setup (setup run) and between -setup and hold (hold run)."""
    other = "hold" if mode == "setup" else "setup"
    out = {}
    for d in ("rise", "fall"):
        hi = lib[f"{mode}_{d}"] + MARGIN
        lo = hi - span if span else min(-lib[f"{other}_{d}"], lib[f"{mode}_{d}"]) - MARGIN
        out[d] = (lo, hi)
    return out


def _rundir(cell, cnd, mode, fclk, step, span, net, deck):
    """The run folder of one drift deck: cell, corner, mode, fclk, step, VDD, D/CLK slew, Q load,
    span ('lib': from the library values), netlist kind and digest, and the hash of the deck text
    itself (which also holds the library values the sweep starts from), so no two different decks
    ever share a folder (and q.txt)."""
    num = lambda x, unit, scale: f"{x * scale:.6g}{unit}"
    parts = [f"drift-{mode}", cnd.corner, f"fclk{num(fclk, 'MHz', 1e-6)}", f"step{num(step, 'ps', 1e12)}",
             f"vdd{num(cnd.vdd, 'V', 1)}", f"slew{num(SLEW, 'ps', 1e12)}", f"load{num(TM.CLOAD, 'fF', 1e15)}",
             f"span{num(span, 'ps', 1e12) if span else 'lib'}", f"{net.kind}{net.digest}",
             hashlib.sha256(deck.encode()).hexdigest()[:12]]
    return paths.BUILD / cell / "sim" / cnd.corner / "-".join(parts)


COARSE = 4e-12       # the first sweep's step over the whole range; then `step` around its boundaries
GUARD = 1e-12        # a fine window reaches this far past the coarse bracket on each side
SETTLED = 1e-9       # the settled clock-to-Q: D this far beyond the range's top, as the bisection's far end


def _sweep(net, sp, cnd, mode, fclk, step, span, windows) -> dict:
    """{direction: [(margin, Q correct, clk->Q or None, largest excursion of Q from its value)]} of
    copies sweeping `windows` [(direction, first margin, last margin)] at `step`: four copies per
    window, a deck each (each copy's clock runs one step off the others', so in one deck every copy
    would be stepped through every other copy's edges). The decks are independent sweeps and run side
    by side, one ngspice session each (sim.run_deck lanes); the Liberty's one session per corner is
    not concerned."""
    v = cnd.vdd
    tasks = []
    for dirn, lo, hi in windows:
        nedges = int((hi - lo) / (2 * step)) + 2
        body, plan = _copies(net, sp, cnd, mode, fclk, step, {dirn: lo}, nedges)
        tstop = max(tc for _, tests, _ in plan for _, tc, _, _ in tests) + 0.8 / fclk
        tasks += [(i, b, pl, tstop, nedges) for i, (b, pl) in enumerate(zip(body, plan))]

    def run(job):
        k, (i, b, pl, tstop, nedges) = job
        ctl = f".control\nset wr_singlescale\nrun\nwrdata q.txt v(q{i})\n.endc"
        deck = B.deck(f"{mode} drift {net.cell} copy {i}", net, cnd, [b], [], tstop, control=ctl)
        progress.line(net.cell, cnd.corner, f"{mode}-drift", f"sweep {k + 1} of {len(tasks)}, D {pl[0]} from "
                      f"{pl[1][0][0] * 1e12:.1f} ps, {nedges} data edges at {step * 1e12:g} ps, one transient")
        rundir = _rundir(net.cell, cnd, mode, fclk, step, span, net, deck)
        sim.run_deck(deck, rundir, f"{mode}-drift", cnd.corner, lane=k % sim.max_parallel())
        return _read(rundir / "q.txt", 1)
    waves = sim.pmap(run, list(enumerate(tasks)), workers=sim.max_parallel())
    rows = {"rise": [], "fall": []}
    for (i, _, (d, tests, Tc), _, _), (t, q) in zip(tasks, waves):
        q = q[0]
        for mm, tc, val, k in tests:
            if (val == 1) != (d == "rise"):
                continue           # the other direction's test in this copy
            want = val if mode == "setup" else 1 - val
            qe = _at(t, q, tc + 0.9 * Tc)
            ok = abs(qe - want * v) < S.limit("wave.decide_rel") * v
            tq = _cross(t, q, v / 2, tc, tc + 0.9 * Tc)
            seg = [y for x, y in zip(t, q) if tc <= x <= tc + 0.9 * Tc]
            glitch = max(abs(y - want * v) for y in seg) if seg else v
            rows[d].append((mm, ok, (tq - tc) if (tq and mode == "setup") else None, glitch))
    return rows


def _margin(row):
    return row[0]


def _windows(res, step_c):
    """[(direction, first, last margin)]: a fine window around each boundary the coarse sweep found
    (it lies within one coarse step below it), overlapping windows of a direction joined."""
    out = []
    for d, r in res.items():
        ws = sorted((b - step_c - GUARD, b + GUARD) for k, b in r.items()
                    if k in ("capture", "pushout10", "glitch10") and b is not None)
        joined = []
        for lo, hi in ws:
            if joined and lo <= joined[-1][1]:
                joined[-1] = (joined[-1][0], max(hi, joined[-1][1]))
            else:
                joined.append((lo, hi))
        out += [(d, lo, hi) for lo, hi in joined]
    return out


def drift(cell, fclk=100e6, step=0.5e-12, corner="tt", vdd=None, kind=None, span=None, coarse=COARSE) -> dict:
    """The thesis's drift at `step`. Unless `span` is given or `step` is no finer than `coarse`, the
    whole range is swept at `coarse` first and then at `step` only around each boundary that sweep
    found (its rows kept): the same tests at the same margins where it matters, a fraction of the
    edges (ucf_cfgff_1 at 100 MHz, 0.5 ps: 672 data edges instead of 3672). coarse=None: one sweep."""
    if step <= 0 or step >= 1 / fclk:
        raise KitError(f"bench setup-drift corner {corner}: step {step:g} s must be > 0 and below the period")
    net, sp, cnd = sim.dut_netlist(cell, kind), spec(cell), cond(corner, vdd)
    v = cnd.vdd
    # where to start: the library-criterion bisection at the same slew (cached)
    lib = TM.constraints(net, sp, cnd, list(TM.KINDS), [SLEW])
    lib = {k: lib[k][(SLEW, SLEW)] for k in lib}
    two = not span and coarse and step < coarse
    out = {"cell": cell, "corner": cnd.corner, "fclk": fclk, "step": step, "netlist": net.kind,
           "library": lib, "coarse": coarse if two else None}
    for mode in ("setup", "hold"):
        full = [(d, lo, hi) for d, (lo, hi) in _ranges(lib, mode, span).items()]
        if mode == "setup":      # the clock-to-Q that the +10 % is taken against (the rows' last)
            full += [(d, hi + SETTLED, hi + SETTLED) for d, _, hi in full]
        if two:
            rows = _sweep(net, sp, cnd, mode, fclk, coarse, span, full)
            first = {d: _summarize(sorted(rows[d], key=_margin), mode, v, coarse) for d in rows}
            for d, r in _sweep(net, sp, cnd, mode, fclk, step, span, _windows(first, coarse)).items():
                rows[d] += r
        else:
            rows = _sweep(net, sp, cnd, mode, fclk, step, span, full)
        out[mode] = {d: _summarize(sorted(rows[d], key=_margin), mode, v, step) for d in ("rise", "fall")}
    return out


def _summarize(rows, mode, v, step):
    """Smallest margin from which every larger margin passes, per criterion."""
    def boundary(ok):
        b = None
        for mm, *rest in reversed(rows):
            if not ok(mm, *rest):
                break
            b = mm
        return b
    r = {"capture": boundary(lambda mm, ok, dl, g: ok), "first_margin": rows[0][0] if rows else None,
         "tests": len(rows)}
    if rows and r["capture"] == rows[0][0]:
        r["note"] = "no failure in the run: boundary is below its start"
    if mode == "setup":
        settled = rows[-1][2]
        r["clkq_settled"] = settled
        r["pushout10"] = boundary(lambda mm, ok, dl, g: ok and dl is not None and dl <= (1 + S.limit("setup.pushout_rel")) * settled)
    else:
        r["glitch10"] = boundary(lambda mm, ok, dl, g: ok and g <= S.limit("setup.glitch_rel") * v)
    return r


def table(r) -> str:
    ps = lambda x: "   n/a" if x is None else f"{x * 1e12:7.1f}"
    L = [f"{r['cell']} ({r['netlist']}) corner {r['corner']}: thesis drift, fclk {r['fclk'] / 1e6:g} MHz, "
         f"step {r['step'] * 1e12:g} ps (resolution one step), D slew {SLEW * 1e12:g} ps",
         f"{'':<34}{'D rise':>8}{'D fall':>8}"]
    if r.get("coarse"):
        L.insert(1, f"(the whole range at {r['coarse'] * 1e12:g} ps first, then {r['step'] * 1e12:g} ps from one "
                    f"coarse step below each boundary it found)")
    s, h, lib = r["setup"], r["hold"], r["library"]
    L.append(f"{'setup, Q eventually correct':<34}{ps(s['rise']['capture'])} {ps(s['fall']['capture'])}")
    L.append(f"{'setup, clk->Q +10 %':<34}{ps(s['rise']['pushout10'])} {ps(s['fall']['pushout10'])}")
    L.append(f"{'  settled clk->Q':<34}{ps(s['rise']['clkq_settled'])} {ps(s['fall']['clkq_settled'])}")
    L.append(f"{'hold, Q eventually correct':<34}{ps(h['rise']['capture'])} {ps(h['fall']['capture'])}")
    L.append(f"{'hold, Q glitch <= 10 % VDD':<34}{ps(h['rise']['glitch10'])} {ps(h['fall']['glitch10'])}")
    L.append(f"{'Liberty setup (bisection, +10 %)':<34}{ps(lib['setup_rise'])} {ps(lib['setup_fall'])}")
    L.append(f"{'Liberty hold (bisection, Q switches)':<34}{ps(lib['hold_rise'])} {ps(lib['hold_fall'])}")
    L.append("The Liberty gets the bisection numbers (Q switches on the tested edge; clk->Q +10 %, "
             "glitch 10 % VDD). 'Eventually correct' finds one capture boundary from both sides.")
    for mode in ("setup", "hold"):
        for d in ("rise", "fall"):
            if r[mode][d].get("note"):
                L.append(f"note: {mode} D {d}: {r[mode][d]['note']}")
    return "\n".join(L)


def add_arguments(p):
    p.add_argument("cell")
    p.add_argument("--fclk", type=float, default=100e6)
    p.add_argument("--step", default="0.5p", help="clock period offset per cycle, e.g. 0.5p")
    p.add_argument("--span", type=float, default=None,
                   help="margin range swept (s); default: from the other check's library value to past this one's")
    p.add_argument("--corner", default="tt")
    p.add_argument("--vdd", type=float, default=None)
    p.add_argument("--netlist", choices=("pex", "sch"), default=None)


def parse_time(s) -> float:
    s = str(s).strip().lower().rstrip("s")
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    try:
        return float(s[:-1]) * mult[s[-1]] if s and s[-1] in mult else float(s)
    except ValueError:
        raise KitError(f"bad time '{s}'") from None


def run(args):
    r = drift(args.cell, args.fclk, parse_time(args.step), args.corner, args.vdd, args.netlist, args.span)
    print(table(r))
    return 0
