"""Deck assembly from the SPICE templates in benches/.

A deck holds many independent copies of the cell (one per table point or bisection probe), each
with its own ideal sources and its own VDD source, so one ngspice session covers a whole table.
Copies share no node, so each copy's result is what a lone bench would give (checked by the test
that compares a Liberty table point with a fresh one-copy run).
"""
from __future__ import annotations

import re
from dataclasses import replace
from string import Template

from .. import kit, paths
from ..kit import KitError
from ..sim import Netlist
from .spec import CellSpec, Cond

# Input waveform. The kit Liberty's input slews (index_1, 20-80 %, slew_derate_from_library 1) are
# those of a realistic driver, not of a linear ramp: a driven edge leaves its first level steeply and
# ends in a long tail. Measured (reports/characterizer.md): with a linear ramp the kit sg13g2_inv_1
# schematic misses the kit Liberty by up to -36 ps (slew 329 ps, 64.8 fF), with this waveform it is
# within 1.6 ps over the whole table. The shape: the output of the kit sg13g2_inv_1 (tt, 1.2 V,
# 25 C) driving 10 fF from a 10 ps input edge, normalized as (t - t50) / (t80 - t20) against the
# fraction of the swing (clipped to 0..1, monotone, truncated at 99 % and closed to 100 %). The
# normalized shape hardly depends on the driver's load or input edge (10-150 ps, 10-40 fF: kit
# inv_1 and dfrbp_1 delays within 0.3 ps), so it is scaled to every slew and corner.
SHAPE_RISE = ((-0.686, 0.0), (-0.673, 0.01), (-0.660, 0.02), (-0.622, 0.05), (-0.558, 0.1),
              (-0.4265, 0.2), (-0.291, 0.3), (-0.1495, 0.4), (0.0, 0.5), (0.162, 0.6), (0.346, 0.7),
              (0.5735, 0.8), (0.721, 0.85), (0.918, 0.9), (1.085, 0.93), (1.2385, 0.95), (1.468, 0.97),
              (1.648, 0.98), (1.953, 0.99), (2.3, 1.0))
SHAPE_FALL = ((-0.744, 0.0), (-0.727, 0.01), (-0.7105, 0.02), (-0.668, 0.05), (-0.597, 0.1),
              (-0.4535, 0.2), (-0.307, 0.3), (-0.156, 0.4), (0.0, 0.5), (0.164, 0.6), (0.341, 0.7),
              (0.5465, 0.8), (0.671, 0.85), (0.831, 0.9), (0.962, 0.93), (1.080, 0.95), (1.255, 0.97),
              (1.391, 0.98), (1.621, 0.99), (2.0, 1.0))
EDGE_PRE = 0.75     # an edge starts at most this many slews before its 50 % point
EDGE_POST = 2.3     # and has settled this many slews after it
RAMP = EDGE_PRE + EDGE_POST   # an edge's whole duration per unit slew (benches size their windows by it)
MIN_PULSE = 1 / 0.6           # narrowest pulse per unit slew (the kit's mpw floor: 1.65 slew at 2.5 ns)


def template(name: str) -> Template:
    return Template((paths.BENCHES / name).read_text())


def f(t: float) -> str:
    # 10 digits: a time of 300 ns keeps 0.1 fs, finer than the closest points of a driver-shaped edge
    # (0.2 ps apart at 18.6 ps slew); 6 digits merged them after 100 ns ('non-increasing PWL time points')
    return f"{t:.10g}"


class Wave:
    """Piecewise-linear input: start level, then edges given by their 50 % time and 20-80 % slew,
    each with the driver shape above. An edge may begin in the previous edge's tail (after its
    80 % point, e.g. a narrow pulse): the tail is cut there and the new edge starts from that level."""

    def __init__(self, v0: float):
        self.pts = [(0.0, v0)]
        self.level = v0
        self.t80 = 0.0

    def edge(self, t50: float, v: float, slew: float) -> "Wave":
        v0 = self.level
        shape = SHAPE_RISE if v >= v0 else SHAPE_FALL
        pts = [(t50 + x * slew, v0 + (v - v0) * y) for x, y in shape]
        t0 = pts[0][0]
        if t0 <= self.t80 or t0 <= 0:
            raise KitError(f"bench stimulus edges overlap at {t50:.4g} s (slew {slew:.4g} s)")
        if t0 <= self.pts[-1][0]:      # cut the previous tail at t0
            keep = [p for p in self.pts if p[0] < t0]
            (ta, va), (tb, vb) = keep[-1], next(p for p in self.pts if p[0] >= t0)
            self.pts = keep + [(t0, va + (vb - va) * (t0 - ta) / (tb - ta))]
        else:
            self.pts.append((t0, v0))
        self.pts += pts[1:]
        self.level = v
        self.t80 = t50 + next(x for x, y in shape if y == 0.8) * slew
        return self

    def ramp(self, t50: float, v: float, slew: float) -> "Wave":
        """A linear edge of the same 20-80 % slew (0-100 % in slew / 0.6), for edges that only set a
        cell's state: two PWL points instead of the driver shape's twenty, each a breakpoint that
        ngspice steps through finely (ucf_cfgff_1 setup/hold probes: 16 % less CPU, values equal)."""
        h = slew / 0.6 / 2
        if t50 - h <= max(self.t80, self.pts[-1][0], 0):
            raise KitError(f"bench stimulus edges overlap at {t50:.4g} s (slew {slew:.4g} s)")
        self.pts += [(t50 - h, self.level), (t50 + h, v)]
        self.level, self.t80 = v, t50 + 0.3 * slew / 0.6
        return self

    def pwl(self) -> str:
        return " ".join(f"{f(t)} {f(v)}" for t, v in self.pts)


def nodes(spec: CellSpec, i: int) -> dict:
    n = {spec.data: f"d{i}", spec.out: f"q{i}", spec.power: f"vdd{i}", spec.ground: "0"}
    if spec.kind != "comb":
        n[spec.clock] = f"clk{i}"
    if spec.outn:
        n[spec.outn] = f"qn{i}"
    for k, o in enumerate(spec.outs):
        n[o] = f"q{i}_{k + 1}"
    for pin, to in spec.ties.items():
        n[pin] = {"vdd": f"vdd{i}", "vss": "0"}.get(to, f"{to}{i}")   # else: a named node
    return n


def out_nodes(spec: CellSpec, i: int) -> list:
    """(pin, node) of every loaded output: `out` first, then `outs`."""
    n = nodes(spec, i)
    return [(spec.out, n[spec.out])] + [(o, n[o]) for o in spec.outs]


def loads(spec: CellSpec, i: int, load: float) -> str:
    """Load capacitors on the further outputs (`out` has its own line in the templates)."""
    return "\n".join(f"C{i}o{k} {nd} 0 {f(load)}" for k, (_, nd) in enumerate(out_nodes(spec, i)[1:]))


def with_arc(spec: CellSpec, pin: str, state) -> CellSpec:
    """The spec seen by a bench that toggles `pin` with the other inputs held at `state`."""
    ties = dict(spec.ties)
    ties.update({p: "vdd" if lvl else "vss" for p, lvl in state})
    ties.pop(pin, None)
    return replace(spec, data=pin, ties=ties)


def dut_line(net: Netlist, spec: CellSpec, i: int, name: str) -> str:
    n = {k.upper(): v for k, v in nodes(spec, i).items()}
    ports = {p.upper() for p in net.ports}
    lack = [p for p in n if p not in ports]
    if lack:
        raise KitError(f"{net.cell} ({net.kind} netlist): ports {' '.join(net.ports)} lack "
                       f"{', '.join(lack)} (is the extraction's pin labelling complete?)")
    try:
        pins = " ".join(n[p.upper()] for p in net.ports)
    except KeyError as e:
        raise KitError(f"{net.cell}: port {e} of the netlist is not in its bench description") from None
    return f"X{name} {pins} {net.subckt}"


def _devices(net: Netlist):
    """(drain, gate, source, model) of every transistor of the netlist's top subcircuit, and the nodes
    that a subcircuit instance touches (whose drivers are not visible here)."""
    body = re.search(rf"^\.subckt\s+{re.escape(net.subckt)}\s.*?^\.ends", re.sub(r"\n\+", " ", net.text),
                     re.I | re.M | re.S)
    devs, opaque = [], set()
    for ln in (body.group(0).splitlines()[1:] if body else []):
        p = [t for t in ln.split() if "=" not in t]
        if not p or p[0][0] not in "xXmM":
            continue
        if len(p) >= 6 and p[5].lower() in kit.DEVICES:
            devs.append((p[1], p[2], p[3], p[5].lower()))
        else:
            opaque.update(p[1:-1])
    return devs, opaque


def storage_ics(net: Netlist, spec: CellSpec, i: int, levels: dict, vdd: float) -> list[str] | None:
    """`.ic` lines that make copy i's operating point hold its outputs at `levels` ({pin: 0 or 1}), so
    a bench starts from the stored state instead of clocking it in (reports/characterizer.md,
    "Initial state"). From each output the driving inverters are followed back (a node driven by a
    p group to VDD and an n group to VSS on one gate) to the first node driven otherwise: a node of the
    storage loop, whose `.ic` the loop keeps once the operating point is released. None where that
    cannot be told (a driver inside a subcircuit instance, an inverter from an input; the walk goes on
    through another output): the caller then clocks the state in."""
    nmos, pmos = kit.DEVICES
    devs, opaque = _devices(net)
    ports = {p.upper() for p in net.ports}
    outputs = {p.upper() for p in (spec.out, *spec.outs, spec.outn) if p}
    top = {k.upper(): v for k, v in nodes(spec, i).items()}
    rail = {(pmos, spec.power.upper()), (nmos, spec.ground.upper())}
    found = {}
    for pin, lvl in levels.items():
        node, seen = next((p for p in net.ports if p.upper() == pin.upper()), None), set()
        if node is None:
            return None
        while True:
            if node in opaque:
                return None
            drv = [d for d in devs if node in (d[0], d[2])]
            gates = {d[1] for d in drv}
            ends = {(d[3], (d[2] if d[0] == node else d[0]).upper()) for d in drv}
            gate = next(iter(gates)) if len(gates) == 1 and ends == rail else None
            if gate is None or gate in seen:
                break
            if gate.upper() in ports and gate.upper() not in outputs:
                return None          # an inverter from an input: nothing here holds a state
            seen.add(node)
            node, lvl = gate, 1 - lvl
        if not drv:
            return None
        name = top.get(node.upper()) if node.upper() in ports else f"x{i}.{node}"
        if name is None or found.get(name, lvl) != lvl:
            return None
        found[name] = lvl
    return [f".ic v({n})={f(lv * vdd)}" for n, lv in found.items()]


def held_levels(spec, q, alternate=False):
    """{output pin: level} of a cell holding `q` on `out`: a chain's further outputs the same (a probe:
    only the first stage switches on the tested edge) or, with `alternate`, alternating stage by stage
    (a delay table: every output switches on every edge); a complementary output the opposite."""
    lv = {spec.out: q}
    for pin, st in zip(spec.outs, spec.stages or [0] * len(spec.outs)):
        lv[pin] = (q + st) % 2 if alternate else q
    if spec.outn:
        lv[spec.outn] = 1 - q
    return lv


def ff_copy(i: int, net: Netlist, spec: CellSpec, cnd: Cond, clk: Wave, d: Wave, load: float,
            note: str = "", extra: str = "") -> str:
    n = nodes(spec, i)
    return template("ff_copy.sp").substitute(
        i=i, note=note, vdd=cnd.vdd, clk=n[spec.clock], d=n[spec.data], q=n[spec.out],
        clk_pwl=clk.pwl(), d_pwl=d.pwl(), dut_line=dut_line(net, spec, i, str(i)), load=f(load),
        extra="\n".join(x for x in (loads(spec, i, load), extra) if x))


def comb_copy(i: int, net: Netlist, spec: CellSpec, cnd: Cond, a: Wave, load: float, note: str = "") -> str:
    """A combinational cell: the arc's input from an ideal source, every other input tied."""
    n = nodes(spec, i)
    return template("comb_copy.sp").substitute(
        i=i, note=note, vdd=cnd.vdd, a=n[spec.data], q=n[spec.out], a_pwl=a.pwl(),
        dut_line=dut_line(net, spec, i, str(i)), load=f(load))


# Numerics: trapezoidal integration at reltol 1e-4 (chgtol 1e-16 keeps charge-based truncation error
# from loosening it) and a 200 ps bound on the time step. Measured against gear at reltol 1e-6 with a
# 2 ps bound (reports/characterizer.md, "Numerics"; tests/test_char_equal.py) on ucf_cfgff_1 at tt: setup
# boundaries equal (the former gear at reltol 1e-4 and 20 ps was 1.5 ps off, gear at a 200 ps bound
# 10 ps), clock-to-Q within 0.05 %, internal energy within 0.1 % (read from charge meters, m_integ),
# transitions within 1 % with the truncation error tolerance trtol at 2 instead of ngspice's 7 (1.5 %
# at 7, 1.1 % at 3, 0.4 % at 1; the former benches: 18 %; ucf_cfgchain_8's clock-to-Q deck at 300 fF
# took 67 s at 3, 86 s at 2, 105 s at 1). The quiet stretches of a deck cost a tenth of the steps.
# trtol 2 only where a deck reads transition times (EDGE_OPTIONS: clock-to-Q and arc tables); search
# probes (their verdicts were the same, clock-to-Q within 0.02 ps, and a probe of ucf_cfgchain_8 took
# 60 % more steps at 1) and charge decks (energies within 0.15 % at 7) keep ngspice's 7.
MAX_STEP = 200e-12
OPTIONS = "method=trap reltol=1e-4 chgtol=1e-16"
EDGE_OPTIONS = OPTIONS + " trtol=2"
# ... and in those decks a 100 ps bound: a slow output edge is otherwise crossed in steps of up to
# 200 ps and its 50 % point read between them (kit sg13g2_inv_1, 96.6 ps, 300 fF fall: 731.5 ps at
# 200 ps, 729.75 ps at 50 ps, 729.70 ps with the reference). ucf_cfgff_1's clock-to-Q at tt, 18.6 and
# 2507 ps clock slews, 1-300 fF, against the reference: delays within 0.11 % at 50 ps, 0.20 % at 100 ps
# (0.9 ps), 0.15 % at 200 ps (1.6 ps); transitions within 0.76, 0.73, 0.71 %. A 50 ps bound made the
# quiet stretches of these decks a quarter of their steps (ucf_cfgchain_8, 300 fF: 22657 steps at
# 50 ps, 18292 at 100 ps).
EDGE_MAX_STEP = 100e-12
# Decks that read no time off an output edge, only a verdict or a charge, take a 1 ns bound: setup/hold
# and pulse-width probes (Q's final level, its glitch, clock-to-Q against the far end's) and the passive
# pin-charge decks (charge meters). Their quiet stretches (the probes' half periods grow with the slews,
# to 25 ns at 2.5 ns; a passive deck's events are 18 ns apart) then cost a few steps instead of one per
# 200 ps; the edges are resolved by their breakpoints and the truncation error control, as in the
# leakage hold (ucf_cfgchain_8 setup_rise probes at 2507 ps slews: 1732 -> 1178 Newton iterations, at
# 18.6 ps 1147 -> 1130; reports/characterizer.md, "Method", step bounds and ramps).
SEARCH_MAX_STEP = 1e-9


def deck(title: str, net: Netlist, cnd: Cond, body: list[str], meas: list[str], tstop: float,
         tstep: float = 2e-12, extra: str = "", control: str = "", tmax: float = MAX_STEP,
         options: str = OPTIONS) -> str:
    head = template("header.sp").substitute(
        title=title, cell=net.cell, kind=net.kind, digest=net.digest, corner=cnd.corner,
        lib=cnd.lib, temp=cnd.temp, dut=net.text, extra=extra, options=options)
    # ngspice fails a measurement at or past its stop time (the last step may end a rounding short of
    # it): a window is never clipped silently; read before the stop time
    late = [ln for m in meas for ln in m.splitlines()
            if any(float(at) > tstop * (1 - 1e-7) for at in re.findall(r"\bAT=(\S+)", ln))]
    if late:
        raise KitError(f"bench {title}: a measurement reads at or past the stop time {tstop:.4g} s: {late[0]}")
    meters = charge_meters(meas)
    tail = template("tran.sp").substitute(tstep=f(tstep), tstop=f(tstop), tmax=f(tmax), meas="\n".join(meas),
                                          control=control)
    return head + "\n".join(body + ([meters] if meters else [])) + "\n" + tail


def names(meas: list[str]) -> list[str]:
    """The measurement each .meas entry yields (an entry of several lines yields its last line's)."""
    return [m.strip().splitlines()[-1].split()[2] for m in meas]


# ---------------------------------------------------------------- .meas lines
def m_delay(name, a, adir, b, bdir, td, va, vb=None):
    vb = va if vb is None else vb
    return (f".meas tran {name} TRIG v({a}) VAL={f(va)} TD={f(td)} {adir}=1 "
            f"TARG v({b}) VAL={f(vb)} TD={f(td)} {bdir}=1")


def m_find(name, node, at):
    return f".meas tran {name} FIND v({node}) AT={f(at)}"


def m_ext(name, kind, node, t0, t1):
    return f".meas tran {name} {kind} v({node}) FROM={f(t0)} TO={f(t1)}"


def m_integ(name, src, t0, t1):
    """Charge through voltage source `src` from t0 to t1 (negative when the source delivers), read off
    its charge meter (charge_meters): the meter's capacitor is integrated by ngspice's own method and
    step control, so the charge is as exact as the circuit's; `.meas INTEG` of the sampled current
    was 8-14 % off at a 200 ps step bound (reports/characterizer.md, "Numerics")."""
    return _metered(name, src, t0, t1, f"*{f(METER_C)}")


def _metered(name, src, t0, t1, scale):
    """Two readings of src's charge meter and their difference times `scale` (an expression tail)."""
    return (f".meas tran {name}_a FIND v(qm_{src.lower()}) AT={f(t0)}\n"
            f".meas tran {name}_b FIND v(qm_{src.lower()}) AT={f(t1)}\n"
            f".meas tran {name} PARAM='({name}_b-{name}_a){scale}'")


METER_C = 1e-15     # a meter reads 1 V per fC


def charge_meters(meas: list[str]) -> str:
    """A meter per source that m_integ reads: a CCCS copies the source's current into a 1 fF capacitor
    (held at 0 V in the operating point, a 1e15 ohm leak for the matrix), so v(qm_SRC) is the charge
    in fC since t = 0."""
    srcs = sorted(set(re.findall(r"v\(qm_(\w+)\)", "\n".join(meas))))
    return "\n".join(f"Fqm_{s} 0 qm_{s} {s} 1\nCqm_{s} qm_{s} 0 {f(METER_C)}\nRqm_{s} qm_{s} 0 1e15\n"
                     f".ic v(qm_{s})=0" for s in srcs)


def m_avg(name, src, t0, t1):
    """Mean current through voltage source `src` from t0 to t1, from its charge meter (m_integ), as
    every charge here is read (the mean of sampled currents, `.meas AVG`, follows trapezoidal
    integration's alternating current samples after an edge)."""
    return _metered(name, src, t0, t1, f"*{f(METER_C)}/{f(t1 - t0)}")
