"""Clock-to-Q tables and constraints (setup, hold, min pulse width) by bisection.

All times in seconds, caps in farads here; the Liberty writer converts. Delays are 50 %-50 %,
transitions 20-80 % (the kit Liberty's thresholds). Constraint criterion (what a library uses):
the tested edge must switch Q to the right value, clock-to-Q no more than 10 % over its settled
value, and no glitch beyond 10 % of VDD on Q after it switched.
"""
from __future__ import annotations

import contextlib
import hashlib
import re

from .. import paths, sim
from .. import spec as S
from ..kit import KitError
from . import bench as B
from . import progress as P
from .spec import CellSpec, Cond

# the setup/hold criteria and the bisection's resolution are spec/limits.toml's
PUSHOUT = 1 + S.limit("setup.pushout_rel")
GLITCH = S.limit("setup.glitch_rel")
RES = S.limit("char.bisection_res_ps") * 1e-12
CLOAD = 1e-15        # load on Q in constraint benches (the kit's smallest load index)
# a table deck's half period holds SETTLE_OHM x its load for the output to settle before the next edge:
# an edge that comes while the last transition still settles starts from a few mV off the rail (kit
# sg13g2_inv_1 at 300 fF, 96.6 ps: a fall 3.0 ns after the rise 725.7 ps, 10.5 ns after it 729.x ps)
SETTLE_OHM = 30e3


def progress(cell, cnd, arc, point):
    P.line(cell, cnd.corner, arc, point)


# ---------------------------------------------------------------- clock to Q
def clk_q(net, spec: CellSpec, cnd: Cond, points, dslew=18.6e-12, tag="") -> list[dict]:
    """points: [(clock slew, load)]. Per point: delay/transition rise/fall, internal energy rise/fall.
    One deck per load (_clk_q_deck), its clock slews one after another: copies in one deck share its
    time steps, so a copy at one load is stepped through every other load's output edges
    (ucf_cfgchain_8 at tt, the whole 7x7 table: 946 s with the seven loads as copies of one deck,
    about 450 s as seven decks)."""
    loads = list(dict.fromkeys(c for _, c in points))
    res = [r for c in loads
           for r in _stretched(_clk_q_deck, net, spec, cnd, [p for p in points if p[1] == c], dslew, tag)]
    by = {(r["slew"], r["load"]): r for r in res}
    return [by[p] for p in points]


def _outs(spec):
    """[(pin, stage)]: `out` is stage 0; a chain's further outputs see D `stage` edges later."""
    return [(spec.out, 0)] + list(zip(spec.outs, spec.stages or [0] * len(spec.outs)))


def _stretched(fn, *args):
    """fn(*args, stretch=1); if a transition did not complete inside the deck's window (a slow
    corner at the largest load), again with the window 2x, then 4x (a new deck, cached as such)."""
    for k, stretch in enumerate((1, 2, 4)):
        try:
            return fn(*args, stretch=stretch)
        except sim.MeasurementMissing as e:
            if k == 2:
                raise
            print(f"[char] {e}; window x{2 * stretch}", flush=True)


def _clk_q_deck(net, spec, cnd, points, dslew, tag, stretch=1):
    """One transient for the points: a copy of the cell per load (clk_q gives one), all on one
    clock whose rising edges come in pairs, a pair per clock slew (slowest last), D captured
    alternately 1 and 0, so every output switches on every edge: the first edge of a pair raises
    `out`, the second lowers it. Each edge is preceded by a falling clock edge of its own slew and a
    settled half period; D changes halfway through the low phase (a latch is then closed). A store
    edge at the first slew comes first; a chain's operating point holds its outputs one shift before
    the alternating pattern, so that edge switches them all and the pattern is there without a fill
    edge per stage (where the storage nodes cannot be found, the fill edges are clocked). One deck
    instead of one per slew: the store edge is paid once. Only the measured rising edges have the
    driver's shape; the edges that only set the state (the clock falls, D, the fill and store edges)
    are linear ramps of the same slew, two breakpoints instead of twenty (ucf_cfgchain_8 at tt, 1 fF:
    11845 -> 9940 time steps, every delay, transition and energy within 0.2 %)."""
    v = cnd.vdd
    slews = sorted({s for s, _ in points})
    loads = list(dict.fromkeys(c for _, c in points))
    lmax = max(loads)
    outs = _outs(spec)
    pre = max([st for _, st in outs])
    # a chain's operating point holds the outputs one shift before the measured pattern (bench.
    # storage_ics), so one store edge, which switches every output, replaces the fill edges
    ics = [B.storage_ics(net, spec, i, B.held_levels(spec, 1, alternate=True), v) for i in range(len(loads))] \
        if pre else []
    if ics and None not in ics:
        pre = 0
    else:
        ics = []
    # half period at a slew: Q settles at the largest load; D changes half/2 before the next edge,
    # so half/2 >= 1 ns stays outside any setup window here (ucf_cfgff_1 at tt: > 320 ps)
    half = lambda s: s * B.RAMP + 2.0e-9 + lmax * SETTLE_OHM * stretch
    # rising edges: fill and store (-pre..0) at the first slew, then a measured pair per slew
    edge_slews = [slews[0]] * (pre + 1) + [s for s in slews for _ in (0, 1)]
    first = pre + 1                      # index of the first measured edge
    t, times = 0.1e-9 + slews[0] * B.RAMP, []
    for k, sk in enumerate(edge_slews):
        if k:
            t += 2 * max(half(edge_slews[k - 1]), half(sk))
        times.append(t)
    tstop = times[-1] + half(edge_slews[-1])     # a whole half period after the last edge
    body, meas = [], []
    for i, c in enumerate(loads):
        clk, d = B.Wave(0), B.Wave(pre % 2 * v)      # D captured on edge m is (m - pre) mod 2
        for k, (tk, sk) in enumerate(zip(times, edge_slews)):
            if k:
                hk = max(half(edge_slews[k - 1]), half(sk))
                clk.ramp(tk - hk, 0, sk)           # the fall before edge k, at edge k's slew
                d.ramp(tk - hk / 2, (k - pre) % 2 * v, dslew)
            (clk.edge if k >= first else clk.ramp)(tk, v, sk)    # measured edges: the driver's shape
        body.append(B.ff_copy(i, net, spec, cnd, clk, d, c, f"load {c:.4g}, clock slews {', '.join(f'{x:.4g}' for x in slews)}",
                              extra="\n".join(ics[i] if ics else [])))
        nodes = B.nodes(spec, i)
        for j, s in enumerate(slews):
            r = s * B.RAMP
            for k in (1, 2):
                e = times[first + 2 * j + k - 1]
                td = e - r
                for o, (pin, st) in enumerate(outs):
                    q = nodes[pin]
                    sfx = f"{j}_{i}" if o == 0 else f"{j}_{i}_{o}"
                    dirn = "RISE" if (k - st) % 2 else "FALL"
                    nm = dirn.lower()
                    meas.append(B.m_delay(f"dl_{nm}{sfx}", f"clk{i}", "RISE", q, dirn, td, v / 2))
                    lo, hi = (0.2 * v, 0.8 * v) if dirn == "RISE" else (0.8 * v, 0.2 * v)
                    meas.append(B.m_delay(f"tr_{nm}{sfx}", q, dirn, q, dirn, td, lo, hi))
                # the edge's charge: from its start to the next clock fall's start (or the deck's end)
                nxt = first + 2 * j + k
                end = (times[nxt] - max(half(edge_slews[nxt - 1]), half(edge_slews[nxt]))
                       - edge_slews[nxt] * B.RAMP / 2 - 20e-12) if nxt < len(times) else tstop - r / 2 - 20e-12
                meas.append(B.m_integ(f"q_{k}_{j}_{i}", f"V{i}dd", e - r / 2 - 1e-12, end))
    deck = B.deck(f"clk->Q {net.cell}", net, cnd, body, meas, tstop, options=B.EDGE_OPTIONS, tmax=B.EDGE_MAX_STEP)
    progress(net.cell, cnd, "clk->Q table", f"{len(slews)} clock slews {P.ps(slews[0])} to {P.ps(slews[-1])} "
             f"in turn, {len(loads)} loads {P.ff(loads[0])} to {P.ff(loads[-1])}, one transient")
    m = sim.cached_run(net.cell, cnd.corner, net, "clk_q", deck, B.names(meas), tag)
    out = []
    n = len(outs)
    for j, s in enumerate(slews):
        for i, c in enumerate(loads):
            r = {"slew": s, "load": c, "outs": {}}
            for o, (pin, st) in enumerate(outs):
                sfx = f"{j}_{i}" if o == 0 else f"{j}_{i}_{o}"
                r["outs"][pin] = {k: m[f"{k}{sfx}"] if k.startswith("dl") else abs(m[f"{k}{sfx}"])
                                  for k in ("dl_rise", "dl_fall", "tr_rise", "tr_fall")}
            r.update(rise=r["outs"][spec.out]["dl_rise"], fall=r["outs"][spec.out]["dl_fall"],
                     tr_rise=r["outs"][spec.out]["tr_rise"], tr_fall=r["outs"][spec.out]["tr_fall"])
            # internal energy = supply energy minus C V^2 per rising output; the first edge of a pair
            # raises `out`, so it is `out`'s rise event (a chain: the edge's whole energy, shared by its
            # n outputs)
            rising = {k: sum(1 for _, st in outs if (k - st) % 2) for k in (1, 2)}
            ek = {k: (-v * m[f"q_{k}_{j}_{i}"] - rising[k] * c * v * v) / n for k in (1, 2)}
            r.update(e_rise=ek[1], e_fall=ek[2])
            out.append(r)
    return out


# ---------------------------------------------------------------- constraints
# kind -> (value the tested edge must capture, constraint). Liberty naming: setup/hold 'rise' is
# the constraint for D rising (setup: D rises before the edge; hold: D rises after it).
KINDS = {"setup_rise": (1, "setup"), "setup_fall": (0, "setup"),
         "hold_rise": (0, "hold"), "hold_fall": (1, "hold")}


def _latch_copy(i, net, spec, cnd, kind, dslew, cslew, x, ref):
    """One latch probe against the closing (falling) EN edge e1; EN is high from t = 0, so the
    latch follows D from the start. Setup: D reaches `want` at e1 - x; Q must end at `want`, D->Q no
    more than 10 % over its settled value. Hold: D = want from the start, leaves it at e1 + x; Q
    must stay within 10 % of VDD of `want`."""
    v = cnd.vdd
    want, what = KINDS[kind]
    r, rd = cslew * B.RAMP, dslew * B.RAMP
    e1 = r + 2 * rd + 1.6e-9
    en = B.Wave(v).edge(e1, 0, cslew)
    if what == "setup":
        d = B.Wave((1 - want) * v).edge(e1 - x, want * v, dslew)
    else:
        d = B.Wave(want * v).edge(e1 + x, (1 - want) * v, dslew)
    body = B.ff_copy(i, net, spec, cnd, en, d, CLOAD, f"latch {kind} dslew {dslew:.3g} cslew {cslew:.3g} x {x:.4g}")
    tend = e1 + 2.0e-9
    dirn = "RISE" if want == 1 else "FALL"
    meas = [B.m_find(f"qe{i}", f"q{i}", tend),
            B.m_ext(f"qg{i}", "MIN" if want == 1 else "MAX", f"q{i}", e1 + (0.6e-9 if what == "setup" else 0), tend)]
    if what == "setup":
        meas.append(B.m_delay(f"dl{i}", f"d{i}", dirn, f"q{i}", dirn, e1 - x - rd, v / 2))
    else:
        meas.append(B.m_find(f"dl{i}", f"vdd{i}", tend))   # constant: hold has no delay criterion
    return body, meas, want, tend


def _constraint_copy(i, net, spec, cnd, kind, dslew, cslew, x, ref, ic=None):
    """One probe. Q always switches on the tested edge e1: a clock edge e0 a cycle earlier stores the
    opposite value. `ic` (bench.storage_ics) makes the operating point hold that value already, so e0
    switches nothing but conditions the cell as a stored value does (the nodes between off
    transistors hold what the last edge left them: reports/characterizer.md, "Initial state"); e0 and
    the clock's fall are linear ramps of the same slew (the tested edges keep the driver's shape).
    Setup: D reaches `want` at e1 - x.  Hold: D = want before e1 and leaves it at e1 + x."""
    v = cnd.vdd
    want, what = KINDS[kind]
    r, rd = cslew * B.RAMP, dslew * B.RAMP
    half = r + 2 * rd + 2.5e-9       # room for the hold probe's early D edge after the mid-cycle one
    e0 = 0.1e-9 + r
    e1 = e0 + 2 * half
    clk = B.Wave(0).ramp(e0, v, cslew).ramp(e0 + half, 0, cslew).edge(e1, v, cslew)
    d = B.Wave((1 - want) * v)
    if what == "setup":
        d.edge(e1 - x, want * v, dslew)
    else:
        d.ramp(e0 + half, want * v, dslew).edge(e1 + x, (1 - want) * v, dslew)
    body = B.ff_copy(i, net, spec, cnd, clk, d, CLOAD, f"{kind} dslew {dslew:.3g} cslew {cslew:.3g} x {x:.4g}",
                     extra="\n".join(ic or []))
    qdir = "RISE" if want == 1 else "FALL"
    tend = e1 + half - 0.05e-9
    tg = e1 + (PUSHOUT * ref + 0.3e-9 if ref else half / 2)
    meas = [B.m_delay(f"dl{i}", f"clk{i}", "RISE", f"q{i}", qdir, e1 - r, v / 2),
            B.m_find(f"qe{i}", f"q{i}", tend),
            B.m_ext(f"qg{i}", "MIN" if want == 1 else "MAX", f"q{i}", min(tg, tend - 1e-12), tend)]
    return body, meas, want, tend


def _judge(m, i, want, v, ref):
    dl, qe, qg = m.get(f"dl{i}"), m.get(f"qe{i}"), m.get(f"qg{i}")
    if dl is None or qe is None:
        return False
    if abs(qe - want * v) > S.limit("wave.decide_rel") * v:
        return False
    if ref is not None and dl > PUSHOUT * ref:
        return False
    return qg is not None and abs(qg - want * v) <= GLITCH * v


def _score(m, i, want, v, ref):
    """_judge as a number that passes exactly at or below 0: the log of the larger of the clock-to-Q
    push-out over its limit (with a reference) and the glitch on Q over its limit. Near a setup or
    hold boundary both grow about exponentially as the margin shrinks, so their log is nearly a
    straight line in the margin and false position (_search) lands close to the boundary at once.
    None where Q ends wrong or a measurement is missing (nothing to interpolate)."""
    import math
    dl, qe, qg = m.get(f"dl{i}"), m.get(f"qe{i}"), m.get(f"qg{i}")
    if dl is None or qe is None or qg is None or abs(qe - want * v) > S.limit("wave.decide_rel") * v:
        return None
    r = abs(qg - want * v) / (GLITCH * v)
    if ref is not None:
        r = max(r, (dl - ref) / ((PUSHOUT - 1) * ref))
    return math.log(max(r, 1e-6))


def _bracket(kind, dslew, cslew, latch=False):
    r, rd = cslew * B.RAMP, dslew * B.RAMP
    if latch:
        return (-r / 2 - 0.5e-9, rd + 1.0e-9) if kind.startswith("setup") else (-rd - 1.0e-9, r / 2 + 0.8e-9)
    if kind.startswith("setup"):
        return -r / 2 - 0.5e-9, rd + 1.0e-9
    return -rd - 1.0e-9, r / 2 + 0.8e-9


def _alter(body: str, src: str) -> str:
    """`alter` command giving source `src` of a one-copy bench body its PWL (a probe's stimulus)."""
    m = re.search(rf"^{src}\s+\S+\s+\S+\s+PWL\((.*)\)\s*$", body, re.M | re.I)
    if not m:
        raise KitError(f"bench body has no PWL source {src}")
    return f"alter @{src.lower()}[pwl] = [ {m.group(1)} ]"


class _Prober:
    """Every probe of one bisection series (a constraint kind, a pulse phase: `part`) runs on ONE
    circuit loaded once in the corner's ngspice session (sim.loaded): a one-copy bench whose CLK and
    D sources are `alter`ed per probe, with its own `tran` stop time and control-mode `meas` lines.
    The circuit is loaded on the first probe that is not cached; results are cached per table point.
    Each part has its own run folder (deck.sp, ngspice.log), since the parts of one cell run in
    separate workers (threads of liberty.characterize); the deck text,
    and so every cache key, is the same for all parts."""

    def __init__(self, net, spec, cnd, bench, body0, tag, part):
        self.net, self.cnd, self.bench, self.tag, self.part = net, cnd, bench, tag, part
        self.deck = B.deck(f"{bench} {net.cell} (probes alter V0ck/V0d)", net, cnd, [body0], [], 1e-9)
        self.stack = contextlib.ExitStack()
        self.h = None
        self.step = part

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.stack.close()

    def run(self, body, meas, tstop):
        if self.h is None:
            key = hashlib.sha256(self.deck.encode()).hexdigest()[:12]
            rundir = (paths.BUILD / self.net.cell / "sim" / self.cnd.corner /
                      f"{self.bench}-{self.part}-circuit{self.tag}-{key}")
            self.h = self.stack.enter_context(sim.loaded(self.deck, rundir, self.bench, self.cnd.corner))
        # ngspice can stall on a PWL corner ('Timestep too small', step 2.5e-23 s at the D source's
        # breakpoint, seen on ucf_s2cff_1 and ucf_cfgff_1 hold probes); the same stimulus with a
        # smaller maximum step runs (checked standalone), so retry at 10 ps then 5 ps, else raise.
        # A stall at the stop time itself (ucf_cfgchain_8 tt setup_fall, a breakpoint on tstop) is
        # not an error: every measured point was simulated (sim._reached_stop).
        for k, tmax in enumerate((B.SEARCH_MAX_STEP, 10e-12, 5e-12)):
            try:
                return self.h.run([_alter(body, "V0ck"), _alter(body, "V0d")], meas,
                                  tran=f"tran {B.f(2e-12)} {B.f(tstop)} 0 {B.f(tmax)}")
            except KitError as e:
                if isinstance(e, sim.HangGuard) or "timestep too small" not in str(e).lower() or k == 2:
                    raise
                print(f"[char] {self.net.cell} {self.cnd.corner} {self.bench}: {e}; retry with max step "
                      f"{tmax / 2 * 1e12:g} ps", flush=True)

    def point(self, p, lo, hi, probe, first_ok, ok, guess=None, score=None, exact=False, far_first=True):
        """Boundary of one table point to RES: probe(x, ctx) -> (body, meas, tstop) at margin x;
        first_ok(m) -> ctx judges the far-passing end (or raises); ok(m, ctx) judges a probe.
        guess (a neighbouring point's boundary, or with `exact` the committed Liberty's value of this
        very point, whose second probe is then a resolution past it) only shortens the search. score(m, ctx), where a
        probe's measurements give one, is a number that passes at or below 0 and grows through 0 at
        the boundary (None: a failure with nothing to interpolate): the search then places its
        probes by false position on it (_search) instead of halving the bracket. Either way the
        value is a passing margin within RES of a failing one. far_first=False: ok() needs no context
        from the far end (pulse widths), which is then probed only when nothing below it passed."""
        key = "|".join(map(repr, (self.deck, probe(hi, None), p, lo, hi, RES, PUSHOUT, GLITCH,
                                  "false-position" if score else "bisection")))

        def work(_rundir):
            n = [0]

            def measure(x, ctx):
                n[0] += 1
                P.heartbeat(self.net.cell, self.cnd.corner, self.step, f"probe {n[0]} at margin {P.ps(x)}")
                return self.run(*probe(x, ctx))

            def test(x, ctx):
                return ok(measure(x, ctx), ctx)

            def far_end():
                """(top, its measurements, context): the far-passing end. A slow corner with a slow
                clock ramp may need a wider bracket (the flop samples D well before the clock's 50 %
                point): widen by 1 ns, up to 3 ns."""
                top = hi
                for k in range(4):
                    n[0] += 1
                    try:
                        m_top = self.run(*probe(top, None))
                        return top, m_top, first_ok(m_top, top)
                    except sim.HangGuard:    # a hung ngspice says nothing about the margin
                        raise
                    except KitError:
                        if k == 3:
                            raise
                        top += 1e-9
            if score is not None or far_first:
                top, m_top, ctx = far_end()
            else:        # a judge without the far end's context (pulse widths): probed only if needed
                top, ctx = hi, None
            if score is not None:
                def judge(x):
                    m = measure(x, ctx)
                    return ok(m, ctx), score(m, ctx)
                value = _search(judge, lo, top, score(m_top, ctx), guess, exact)
                return {"value": value, "runs": n[0]}
            step = RES if exact else 8 * RES
            near = guess is not None and lo < guess < top
            if near and test(guess, ctx):
                a, b = _gallop(lambda x: test(x, ctx), lo, top, guess, step, True)
                if a is None:          # passes across the whole bracket: report its edge
                    return {"value": lo, "runs": n[0]}
            elif not near and test(lo, ctx):     # passes across the whole bracket: report its edge
                return {"value": lo, "runs": n[0]}
            else:
                if not far_first:      # nothing below the far end passed: now it is needed
                    top, _, ctx = far_end()
                a, b = _gallop(lambda x: test(x, ctx), lo, top, guess, step, False) if near else (lo, top)
            while b - a > RES * (1 + 1e-6):     # (1 + 1e-6): margins are sums of ps in floating point
                mid = (a + b) / 2
                if test(mid, ctx):
                    b = mid
                else:
                    a = mid
            return {"value": b, "runs": n[0]}
        return sim.cached_point(self.net.cell, self.cnd.corner, self.net, self.bench, key, work, self.tag)["value"]


SEARCH_STEPS = 60     # a search ends by count: far more probes than a 3 ns bracket needs to reach RES


def _search(judge, lo, top, s_top, guess=None, exact=False):
    """The smallest passing margin in [lo, top], within RES/2 of a failing one (top passes, with score
    s_top; lo is only taken to fail until the bracket closes on it). judge(x) -> (passes, score).
    RES/2, not RES: the value then lies within RES of the bisection's (which stops at RES) on the
    same boundary, which ngspice's time steps blur by a fraction of a ps.
    Each probe goes where the score, interpolated between the failing and the passing end (false
    position), crosses 0, set RES/2 past that estimate on the side of the end that did not move
    last, so that both ends close in. With no score on the failing side (Q lost), a probe that just
    passed extends the line through the last two passing margins to 0; otherwise the bracket is
    halved (so an estimate that fell among the lost margins is not repeated), as it is when one end
    moved three times in a row (the estimate keeps missing on one side). From a guess (a
    neighbouring point's boundary) the search first steps out from it, 8 RES and doubling, until a
    failing and a passing margin bracket the boundary. An `exact` guess (the committed Liberty's value
    of this point) is followed by a probe RES/2 past it, which closes the search at once when the
    boundary has not moved."""
    a, sa, a_seen = lo, None, False       # failing end
    b, sb, b2 = top, s_top, None          # passing end, and the passing end before it: (x, score)
    last, same = "b", 0                   # the end the last probe moved, and how often in a row
    near = guess is not None and lo < guess < top
    step = 8 * RES                        # from a guess: steps out, doubling, until the bracket closes
    x = guess if near else (lo + top) / 2
    for n in range(SEARCH_STEPS):
        passes, s = judge(x)
        moved = "b" if passes else "a"
        same = same + 1 if moved == last else 1
        if passes:
            b2, (b, sb), last = (b, sb), (x, s), "b"
        else:
            a, sa, a_seen, last = x, s, True, "a"
        if b - a <= RES / 2 * (1 + 1e-6):    # (1 + 1e-6): b - RES/2 is not exactly RES/2 below b
            if a_seen:
                return b
            return lo if judge(lo)[0] else b   # closed on lo, never seen to fail: lo decides
        if exact and near and n == 0:
            x = b - RES / 2 if passes else a + RES / 2
            continue
        est = None
        if same >= 3:
            pass                                         # one end keeps moving: halve instead
        elif sa is not None and sb is not None and sa > sb:
            est = a + sa * (b - a) / (sa - sb)
        elif last == "b" and sb is not None and b2 is not None and b2[1] is not None and b2[1] < sb:
            est = b - sb * (b2[0] - b) / (b2[1] - sb)     # the line through the two passing points
        if (est is None or not a < est < b) and near and (not a_seen or b == top):
            x = max(a, b - step) if not a_seen else min(b, a + step)   # out from the guess
            step *= 2
            if x in (a, b):
                x = (a + b) / 2
        elif est is None or not a < est < b:
            x = (a + b) / 2
        else:
            x = min(max(est + (RES / 2 if last == "a" else -RES / 2), a + RES / 4), b - RES / 4)
    raise KitError(f"constraint search did not close to {RES * 1e12:g} ps in {SEARCH_STEPS} probes")


def _predict(done: dict, p: tuple, slews: list):
    """A guess of point p = (kind, data slew, clock slew) from the points of its kind already done
    (the grid is walked data slew by data slew, clock slews inside): the neighbours' plane where
    three are known, else the line through the last two of its row or column, else the nearest one."""
    kind, i, j = p[0], slews.index(p[1]), slews.index(p[2])
    at = lambda a, b: done.get((kind, slews[a], slews[b])) if a >= 0 and b >= 0 else None
    if None not in (at(i, j - 1), at(i - 1, j), at(i - 1, j - 1)):
        return at(i, j - 1) + at(i - 1, j) - at(i - 1, j - 1)
    for (a1, b1), (a2, b2) in (((i, j - 1), (i, j - 2)), ((i - 1, j), (i - 2, j))):
        if at(a1, b1) is not None:
            return 2 * at(a1, b1) - at(a2, b2) if at(a2, b2) is not None else at(a1, b1)
    return None


def _gallop(test, lo, top, guess, step=8 * RES, passed=None):
    """(fail, pass) margins around the boundary, searched outward from guess with a doubling step
    and clipped to [lo, top] (top is known to pass); (None, lo) if lo itself passes. passed: the
    guess's verdict where it was probed already."""
    if passed if passed is not None else test(guess):
        b = guess
        while True:
            x = max(lo, b - step)
            if not test(x):
                return x, b
            if x == lo:
                return None, lo
            b, step = x, 2 * step
    a = guess
    while True:
        x = min(top, a + step)
        if x == top or test(x):
            return a, x
        a, step = x, 2 * step


def constraints(net, spec, cnd, kinds, slews, tag="", only=None, guesses=None) -> dict:
    """{kind: {(dslew, cslew): value}} searched to RES per table point (_Prober.point, _search), every
    probe of a kind on one circuit loaded once in the corner's session (_Prober, a run folder per
    kind); points run one after the other. only: measure just these kinds, on the same circuit text
    (liberty.jobs). guesses {kind: {(dslew, cslew): s}} (the committed Liberty's
    values) start each search; without one, the guess is predicted from the points already done."""
    pts = [(k, ds, cs) for k in kinds for ds in slews for cs in slews]
    latch = spec.kind == "latch"
    copy = _latch_copy if latch else _constraint_copy
    v = cnd.vdd
    progress(net.cell, cnd, "setup/hold", f"{len([p for p in pts if not only or p[0] in only])} points, "
             f"bisection to {P.ps(RES)}")
    done = {}
    for kind in kinds:
        if only and kind not in only:
            continue
        # a flop's operating point holds the value e0 stores (where its storage node is found), so e0
        # switches nothing; a latch follows D from the start
        ic = None if latch else B.storage_ics(net, spec, 0, B.held_levels(spec, 1 - KINDS[kind][0]), v)
        extra = {} if latch else {"ic": ic}
        p0 = next(p for p in pts if p[0] == kind)
        body0 = copy(0, net, spec, cnd, *p0, _bracket(*p0, latch)[1], None, **extra)[0]
        # one series at a time: sim.loaded holds the corner's session until the series ends
        with _Prober(net, spec, cnd, "constraint", body0, tag, kind) as pr:
            series = P.Series(net.cell, cnd.corner, kind, sum(1 for p in pts if p[0] == kind))
            for p in pts:
                if p[0] != kind:
                    continue
                series.point(f"data slew {P.ps(p[1])}, clock slew {P.ps(p[2])}")
                pr.step = kind
                lo, hi = _bracket(*p, latch)
                want = KINDS[p[0]][0]

                def probe(x, ref, p=p):
                    body, meas, _, te = copy(0, net, spec, cnd, p[0], p[1], p[2], x, ref, **extra)
                    return body, meas, te + 0.06e-9

                def first_ok(m, top, p=p, want=want):
                    if m.get("dl0") is None or not _judge(m, 0, want, v, None):
                        raise KitError(f"bench {p[0]} corner {cnd.corner}: {net.cell} fails even at margin "
                                       f"{top * 1e12:.0f} ps (slews {p[1]:.3g}/{p[2]:.3g} s)")
                    return m["dl0"]
                known = (guesses or {}).get(p[0], {}).get((p[1], p[2]))
                # every point probes its own far end: the probe's half period grows with the data slew,
                # and the clock-to-Q with it (ucf_s2cff_1 at tt, 2507 ps slews: setup_fall 1361.7 ps
                # against 1394.3 ps with the 18.6 ps data slew's far end)
                done[p] = pr.point(p, lo, hi, probe, first_ok, lambda m, ref, want=want: _judge(m, 0, want, v, ref),
                                   guess=_predict(done, p, slews) if known is None else known, exact=known is not None,
                                   score=lambda m, ref, want=want: _score(m, 0, want, v, ref))
                series.finished()
    out = {k: {} for k in kinds}
    for p, x in done.items():
        out[p[0]][(p[1], p[2])] = x
    return out


# ---------------------------------------------------------------- minimum pulse width
def min_pulse(net, spec, cnd, slews, tag="", only=None, guesses=None) -> dict:
    """{'high'|'low': {slew: width}}: narrowest 50-50 clock pulse after which Q still captures
    (both data values; a pulse is never narrower than 1/0.6 slew, the kit tables' floor).
    Bisection per point on one loaded circuit per phase and data value (_Prober, a run folder each).
    As in the setup/hold probes, the operating point holds the value the first edge stores (where the
    storage node is found) and the edges before the tested pulse are linear ramps. guesses
    {phase: {slew: s}} (the committed Liberty's) start a point's search where they lie above the
    bracket's low end (most points pass there, which two probes settle: the far end and the low end)."""
    v = cnd.vdd
    phases = ("high",) if spec.kind == "latch" else ("high", "low")   # a latch: EN high width only
    pts = [(ph, s, val) for ph in phases for s in slews for val in (0, 1)]
    ics = {val: None if spec.kind == "latch" else B.storage_ics(net, spec, 0, B.held_levels(spec, 1 - val), v)
           for val in (0, 1)}

    def copy(p, x):
        ph, s, val = p
        r = s * B.RAMP
        half = r + 2.5e-9
        e0 = 0.1e-9 + r
        e1 = e0 + 2 * half
        d = B.Wave((1 - val) * v).ramp(e0 + 1.5 * half, val * v, 18.6e-12)
        clk = B.Wave(0).ramp(e0, v, s)
        if ph == "high":       # the tested edge's high phase is x wide
            clk.ramp(e0 + half, 0, s).edge(e1, v, s).edge(e1 + x, 0, s)
        else:                  # the low phase before the tested edge is x wide
            clk.edge(e1 - x, 0, s).edge(e1, v, s)
        tend = e1 + half + r
        b = B.ff_copy(0, net, spec, cnd, clk, d, CLOAD, f"mpw {ph} slew {s:.3g}", extra="\n".join(ics[val] or []))
        return b, [B.m_find("qe0", "q0", tend)], tend + 1e-11

    progress(net.cell, cnd, "min_pulse_width", f"{len(pts)} points, bisection to {P.ps(RES)}")
    done = {}
    for phase in phases:
        if only and phase not in only:
            continue
        series = P.Series(net.cell, cnd.corner, f"min_pulse_width {phase}", sum(1 for p in pts if p[0] == phase))
        for val in (0, 1):
            # a prober (run folder) per phase and data value (its .ic), one at a time as in constraints()
            mine = [p for p in pts if p[0] == phase and p[2] == val]
            with _Prober(net, spec, cnd, "mpw", copy(mine[0], 1e-9)[0], tag, f"{phase}-d{val}") as pr:
                pr.step = f"min_pulse_width {phase}"
                for p in mine:
                    series.point(f"clock slew {P.ps(p[1])}, D {p[2]}")
                    lo, hi = p[1] * B.MIN_PULSE + 1e-13, p[1] * B.MIN_PULSE + 1.5e-9
                    good = lambda m, p=p: m.get("qe0") is not None and abs(m["qe0"] - p[2] * v) < S.limit("wave.decide_rel") * v

                    def first_ok(m, top, good=good):
                        if not good(m):
                            raise KitError(f"bench mpw corner {cnd.corner}: {net.cell} fails with a "
                                           f"{top * 1e12:.0f} ps pulse")
                        return None
                    g = (guesses or {}).get(p[0], {}).get(p[1])
                    done[p] = pr.point(p, lo, hi, lambda x, ctx, p=p: copy(p, x), first_ok,
                                       lambda m, ctx, good=good: good(m), guess=g if g and g > lo + RES else None,
                                       exact=True, far_first=False)
                    series.finished()
    out = {ph: {} for ph in phases}
    for (ph, s, val), x in done.items():
        out[ph][s] = max(out[ph].get(s, 0), x)
    return out


# ---------------------------------------------------------------- combinational arcs
def comb(net, spec, cnd, points, tag="") -> dict:
    """{arc pin: [per point dict like clk_q's]} for every Arc of a 'comb' cell (one deck per arc and
    load, its input slews in turn); internal energy per output rise/fall = supply energy minus C V^2
    on the rise."""
    jobs = [(a, c) for a in spec.arcs for c in dict.fromkeys(c for _, c in points)]
    res = sim.pmap(lambda j: comb_arc(net, spec, cnd, j[0], [p for p in points if p[1] == j[1]], tag), jobs)
    out = {}
    for (a, _), group in zip(jobs, res):
        out.setdefault(a.pin, []).extend(group)
    for a in out:
        by = {(r["slew"], r["load"]): r for r in out[a]}
        out[a] = [by[p] for p in points]
    return out


def comb_arc(net, spec, cnd, arc, points, tag="") -> list[dict]:
    """One arc's points in one deck per load (points of one load: one deck), its input slews in turn:
    what comb() runs per arc and load. Copies in one deck share its time steps (see clk_q)."""
    loads = list(dict.fromkeys(c for _, c in points))
    res = [r for c in loads
           for r in _stretched(_comb_deck, net, spec, cnd, arc, [p for p in points if p[1] == c], tag)]
    by = {(r["slew"], r["load"]): r for r in res}
    return [by[p] for p in points]


def _comb_deck(net, spec, cnd, arc, points, tag, stretch=1):
    """A copy per load (comb_arc gives one), the arc's input rising and falling once per input slew,
    slowest last, each edge a settled half period after the one before."""
    v = cnd.vdd
    sp = B.with_arc(spec, arc.pin, arc.state)
    slews = sorted({s for s, _ in points})
    loads = list(dict.fromkeys(c for _, c in points))
    lmax = max(loads)
    half = lambda s: (s * B.RAMP + 0.5e-9 + lmax * SETTLE_OHM) * stretch
    # input edges: rise and fall per slew; edge k at times[k], its slew edge_slews[k]
    edge_slews = [s for s in slews for _ in (0, 1)]
    t, times = 0.2e-9 + slews[0] * B.RAMP, []
    for k, sk in enumerate(edge_slews):
        if k:
            t += max(half(edge_slews[k - 1]), half(sk))
        times.append(t)
    tstop = times[-1] + half(edge_slews[-1]) - edge_slews[-1] * B.RAMP / 2
    body, meas = [], []
    for i, c in enumerate(loads):
        a = B.Wave(0)
        for k, (tk, sk) in enumerate(zip(times, edge_slews)):
            a.edge(tk, v if k % 2 == 0 else 0, sk)
        body.append(B.comb_copy(i, net, sp, cnd, a, c, f"arc {arc.pin} load {c:.4g}, input slews in turn"))
        for j, s in enumerate(slews):
            r = s * B.RAMP
            for k, idir in ((2 * j, "RISE"), (2 * j + 1, "FALL")):
                e = times[k]
                odir = idir if arc.sense != "negative_unate" else {"RISE": "FALL", "FALL": "RISE"}[idir]
                nm = odir.lower()
                sfx = f"{j}_{i}"
                meas.append(B.m_delay(f"dl_{nm}{sfx}", f"d{i}", idir, f"q{i}", odir, e - r, v / 2))
                lo, hi = (0.2 * v, 0.8 * v) if odir == "RISE" else (0.8 * v, 0.2 * v)
                meas.append(B.m_delay(f"tr_{nm}{sfx}", f"q{i}", odir, f"q{i}", odir, e - r, lo, hi))
                # the charge windows run to the next edge's start, or to the deck's end
                end = (times[k + 1] - edge_slews[k + 1] * B.RAMP / 2 if k + 1 < len(times) else tstop) - 20e-12
                meas.append(B.m_integ(f"q_{nm}{sfx}", f"V{i}dd", e - r / 2 - 1e-12, end))
                meas.append(B.m_integ(f"c_{nm}{sfx}", f"V{i}a", e - r / 2 - 1e-12, end))
    deck = B.deck(f"arc {arc.pin}->{spec.out} {net.cell}", net, cnd, body, meas, tstop, options=B.EDGE_OPTIONS,
                  tmax=B.EDGE_MAX_STEP)
    progress(net.cell, cnd, f"arc {arc.pin}->{spec.out} table", f"{len(slews)} input slews {P.ps(slews[0])} to "
             f"{P.ps(slews[-1])} in turn, {len(loads)} load{'s' if len(loads) > 1 else ''} {P.ff(loads[0])}"
             + (f" to {P.ff(loads[-1])}" if len(loads) > 1 else "") + ", one transient")
    m = sim.cached_run(net.cell, cnd.corner, net, f"comb_{arc.pin}", deck, B.names(meas), tag)
    out = []
    for j, s in enumerate(slews):
        for i, c in enumerate(loads):
            x = f"{j}_{i}"
            out.append({"slew": s, "load": c, "rise": m[f"dl_rise{x}"], "fall": m[f"dl_fall{x}"],
                        "tr_rise": abs(m[f"tr_rise{x}"]), "tr_fall": abs(m[f"tr_fall{x}"]),
                        "e_rise": -v * m[f"q_rise{x}"] - c * v * v, "e_fall": -v * m[f"q_fall{x}"],
                        # input pin: charge the source gives on the input rise (pin cap incl. Miller)
                        "c_in_rise": abs(m[f"c_rise{x}"]) / v, "c_in_fall": abs(m[f"c_fall{x}"]) / v})
    return out
