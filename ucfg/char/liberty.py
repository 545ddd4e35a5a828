"""Liberty writer (`ucfg lib`): one file per corner under views/lib/, kit units, style and indices.

The library header (units, thresholds, templates) is the kit's own, renamed, so our tables use the
kit's index values and time together with sg13g2_stdcell. Files are written atomically, and only
after every cell of that corner characterized: no partial Liberty.
"""
from __future__ import annotations

import os
import re
import time
from dataclasses import replace

from .. import kit, paths, sim
from ..kit import KitError
from . import energy as E
from . import progress
from . import timing as TM
from .spec import Arc, cond, grid, kit_base, spec

NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12


def area(cell: str) -> float:
    lef = paths.VIEWS / "lef" / f"{cell}.lef"
    m = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text()) if lef.is_file() else None
    if not m:
        raise KitError(f"{cell}: no LEF SIZE in {lef} (run 'ucfg build {cell}')")
    return round(float(m.group(1)) * float(m.group(2)), 4)


def jobs(cell: str, corner: str, quick=False, kind=None, vdd=None, net=None) -> dict:
    """part -> zero-argument function: every bench a cell's Liberty group needs, one part per deck or
    per search series (a constraint kind, a pulse phase); characterize() runs them all in the corner's
    one ngspice session."""
    net = net or sim.dut_netlist(cell, kind)
    sp, cnd, g = spec(cell), cond(corner, vdd), grid(corner, quick)
    pts = [(s, c) for s in g["slew"] for c in g["load"]]
    at = lambda i: [p for p in pts if p[1] == g["load"][i]]      # a load's points: one deck
    J = {}
    if sp.kind == "comb":
        for a in sp.arcs:
            for i in range(len(g["load"])):
                J[f"arc:{a.pin}:{i}"] = (lambda a, i: lambda: TM.comb_arc(net, sp, cnd, a, at(i)))(a, i)
        J["static"] = lambda: E.comb_static(net, sp, cnd, g["slew"][0])
        return J
    # the committed Liberty's tables (full grid, same corner) are the searches' first guesses: a guess
    # only shortens a search, the value is found to the same resolution either way
    prior = {} if quick else prior_constraints(cell, corner, g["cslew"])
    cons = lambda s, k: lambda: TM.constraints(net, s, cnd, list(TM.KINDS), g["cslew"], only=(k,),
                                               guesses=prior.get(s.data, {}))
    J.update({f"cons:{k}": cons(sp, k) for k in TM.KINDS})
    J["leakage"] = lambda: E.leakage(net, sp, cnd)
    J["passive"] = lambda: E.passive(net, sp, cnd, g["slew"])
    J.update({f"clkq:{i}": (lambda c: lambda: TM.clk_q(net, sp, cnd, [p for p in pts if p[1] == c]))(c)
              for i, c in enumerate(g["load"])})
    phases = ("high",) if sp.kind == "latch" else ("high", "low")
    prior_mpw = {} if quick else prior_pulse_widths(cell, corner, g["cslew"])
    J.update({f"mpw:{ph}": (lambda ph: lambda: TM.min_pulse(net, sp, cnd, g["cslew"], only=(ph,),
                                                            guesses=prior_mpw))(ph)
              for ph in phases})
    for pin, _ in sp.alt:           # further constrained data pins (scan-in)
        alt = alt_spec(sp, pin)
        J.update({f"cons_{pin}:{k}": cons(alt, k) for k in TM.KINDS})
        J[f"passive_{pin}"] = (lambda a: lambda: E.passive(net, a, cnd, g["slew"]))(alt)
    for pin in sp.static:           # static pins: capacitance with CLK low, data held 0
        J[f"passive_{pin}"] = (lambda a: lambda: E.passive(net, a, cnd, [g["slew"][0]]))(static_spec(sp, pin))
    if sp.kind == "latch":          # D -> Q while transparent
        J["dq"] = lambda: TM.comb(net, dq_spec(sp), cnd, pts)[sp.data]
    return J


def _merge(parts: dict) -> dict:
    """Part results -> the characterize() record: per-slew lists joined in the grid's order, per-kind
    and per-phase dicts joined."""
    out = {}
    for name, r in parts.items():
        what, _, arg = name.partition(":")
        if what == "clkq":       # a load's points: the table is put in (slew, load) order below
            out.setdefault("clkq", []).extend(r)
        elif what == "arc":
            out.setdefault("arcs", {}).setdefault(arg.split(":")[0], []).extend(r)
        elif what.startswith("cons") or what == "mpw":     # cons, cons_PIN, mpw: {kind or phase: {...}}
            for k, v in r.items():
                out.setdefault(what, {}).setdefault(k, {}).update(v)
        else:
            out[name] = r
    return out


def characterize(cell: str, corner: str, quick=False, kind=None, vdd=None, net=None) -> dict:
    net = net or sim.dut_netlist(cell, kind)
    J = jobs(cell, corner, quick, kind, vdd, net)
    res = dict(zip(J, sim.pmap(lambda f: f(), J.values())))
    return {"cell": cell, "spec": spec(cell), "cond": cond(corner, vdd), "grid": grid(corner, quick),
            "net": net, **_merge(res)}


def alt_spec(sp, pin):
    """The bench description with `pin` (a further constrained data pin, e.g. SI) as the data pin."""
    a = replace(sp, data=pin, ties={**sp.ties, **dict(sp.alt)[pin]})
    a.ties.pop(pin, None)
    return a


def static_spec(sp, pin):
    """`pin` (a static pin, e.g. SE) toggled with every other input held low, for its capacitance."""
    st = replace(sp, data=pin, ties={**{k: "vss" for k in sp.ties}, sp.data: "vss"})
    st.ties.pop(pin, None)
    return st


def dq_spec(sp):
    """A latch's D -> Q while transparent, as a combinational arc."""
    return replace(sp, kind="comb", ties={**sp.ties, sp.clock: "vdd"}, arcs=(Arc(sp.data),))


# ---------------------------------------------------------------- text
def _row(vals, scale):
    return ", ".join(f"{v * scale:.6g}" for v in vals)


def _table(name, tmpl, idx1, idx2, rows, scale, ind):
    p = " " * ind
    out = [f"{p}{name} ({tmpl}) {{", f'{p}  index_1 ("{_row(idx1, NS)}");']
    if idx2 is not None:
        out.append(f'{p}  index_2 ("{_row(idx2, PF if tmpl.startswith(("TIMING", "POWER")) else NS)}");')
    out.append(f"{p}  values ( \\")
    out += [f'{p}    "{_row(r, scale)}"' + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
    out += [f"{p}  );", f"{p}}}"]
    return out


def _when(spec, ck, dv, q):
    t = lambda n, b: n if b else "!" + n
    outs = [spec.out, *spec.outs]
    return "&".join([t(spec.clock, ck), t(spec.data, dv)] + [t(o, q) for o in outs])


def _templates(g):
    s_, cs = g["slew"], g["cslew"]
    return ("TIMING_DELAY_7x7ds1" if len(s_) == 7 else "TIMING_DELAY_q",
            "POWER_7x7ds1" if len(s_) == 7 else "POWER_q",
            "CONSTRAINT_4x4" if len(cs) == 4 else "CONSTRAINT_q",
            "mpw_CONSTRAINT_4x4" if len(cs) == 4 else "mpw_CONSTRAINT_q",
            "passive_POWER_7x1ds1" if len(s_) == 7 else "passive_POWER_q")


def _delay_tables(pts, g, q7, ind, keys=("rise", "fall", "tr_rise", "tr_fall")):
    by = {(p["slew"], p["load"]): p for p in pts}
    grid2 = lambda key: [[by[(s, c)][key] for c in g["load"]] for s in g["slew"]]
    L = []
    for name, key in zip(("cell_rise", "cell_fall", "rise_transition", "fall_transition"), keys):
        L += _table(name, q7, g["slew"], g["load"], grid2(key), NS, ind)
    return L


def _power_tables(pts, g, p7, ind, rise="e_rise", fall="e_fall"):
    by = {(p["slew"], p["load"]): p for p in pts}
    grid2 = lambda key: [[by[(s, c)][key] for c in g["load"]] for s in g["slew"]]
    return _table("rise_power", p7, g["slew"], g["load"], grid2(rise), PJ, ind) + \
        _table("fall_power", p7, g["slew"], g["load"], grid2(fall), PJ, ind)


def _out_head(pin, fn, g):
    return [f"    pin ({pin}) {{", '      direction : "output";', f'      function : "{fn}";',
            f"      min_capacitance : {g['load'][0] * PF:.6g};", f"      max_capacitance : {g['load'][-1] * PF:.6g};"]


def _in_head(pin, g, c_rise, c_fall, clock=False):
    return [f"    pin ({pin}) {{"] + (["      clock : true;"] if clock else []) + \
        ['      direction : "input";', f"      max_transition : {g['slew'][-1] * NS:.6g};",
         f"      capacitance : {(c_rise + c_fall) / 2 * PF:.6g};",
         f"      rise_capacitance : {c_rise * PF:.6g};", f"      fall_capacitance : {c_fall * PF:.6g};"]


def comb_text(r: dict) -> str:
    sp, g = r["spec"], r["grid"]
    q7, p7, *_ = _templates(g)
    st = r["static"]
    leak = st["leak"]
    L = [f"  cell ({r['cell']}) {{", f"    area : {area(r['cell'])};",
         f"    cell_leakage_power : {sum(leak.values()) / len(leak) * PW:.6g};"]
    for state, w in sorted(leak.items()):
        L += ["    leakage_power () {", f"      value : {w * PW:.6g};",
              '      when : "' + "&".join(p if lv else "!" + p for p, lv in state) + '";', "    }"]
    L += _out_head(sp.out, sp.function, g)
    for a in sp.arcs:
        L += ["      timing () {", f'        related_pin : "{a.pin}";', f"        timing_sense : {a.sense};",
              "        timing_type : combinational;"]
        L += _delay_tables(r["arcs"][a.pin], g, q7, 8) + ["      }"]
    for a in sp.arcs:
        L += ["      internal_power () {", f'        related_pin : "{a.pin}";']
        L += _power_tables(r["arcs"][a.pin], g, p7, 8) + ["      }"]
    L += ["    }"]
    for a in sp.arcs:
        pts = r["arcs"][a.pin]
        cr = sum(p["c_in_rise"] for p in pts) / len(pts)
        cf = sum(p["c_in_fall"] for p in pts) / len(pts)
        L += _in_head(a.pin, g, cr, cf) + ["    }"]
    for pin in sp.static:       # configuration: capacitance only, no timing arc (static in operation)
        c = st["caps"][pin]
        L += _in_head(pin, g, c, c) + ["    }"]
    return "\n".join(L + ["  }"]) + "\n"


def cell_text(r: dict) -> str:
    sp, g = r["spec"], r["grid"]
    if sp.kind == "comb":
        return comb_text(r)
    latch = sp.kind == "latch"
    s_, l_, cs = g["slew"], g["load"], g["cslew"]
    q7, p7, c4, m4, ps = _templates(g)
    leak = r["leakage"]["leak"]
    L = [f"  cell ({r['cell']}) {{", f"    area : {area(r['cell'])};",
         f"    cell_leakage_power : {sum(leak.values()) / len(leak) * PW:.6g};"]
    for (ck, dv, q), w in sorted(leak.items()):
        L += ["    leakage_power () {", f"      value : {w * PW:.6g};",
              f'      when : "{_when(sp, ck, dv, q)}";', "    }"]
    # outputs: Q (and a chain's Q1..Q7, SO): clock (enable) -> output; a latch also D -> Q
    outs = [sp.out, *sp.outs]
    nbits = len(outs) if sp.outs else 1
    for j, o in enumerate(outs):
        state = "IQ" if not sp.outs else f"IQ{min(j, nbits - 2)}"
        pts = [{**p, **{k: p["outs"][o][d] for k, d in (("rise", "dl_rise"), ("fall", "dl_fall"),
                                                           ("tr_rise", "tr_rise"), ("tr_fall", "tr_fall"))}}
               for p in r["clkq"]]
        L += _out_head(o, state, g)
        if latch:
            L += ["      timing () {", f'        related_pin : "{sp.data}";', "        timing_sense : positive_unate;",
                  "        timing_type : combinational;"] + _delay_tables(r["dq"], g, q7, 8) + ["      }"]
        L += ["      timing () {", f'        related_pin : "{sp.clock}";', "        timing_sense : non_unate;",
              "        timing_type : rising_edge;"] + _delay_tables(pts, g, q7, 8) + ["      }"]
        L += ["      internal_power () {", f'        related_pin : "{sp.clock}";'] + _power_tables(pts, g, p7, 8) + ["      }"]
        if latch:
            L += ["      internal_power () {", f'        related_pin : "{sp.data}";'] + \
                _power_tables(r["dq"], g, p7, 8) + ["      }"]
        L += ["    }"]
    # clock / enable pin
    pas = r["passive"]
    cap = lambda key, d=pas: sum(d[s][key] for s in d) / len(d)
    mpw = r["mpw"]
    L += _in_head(sp.clock, g, cap("c_clk_rise"), cap("c_clk_fall"), clock=True)
    L += ["      timing () {", f'        related_pin : "{sp.clock}";', "        timing_type : min_pulse_width;"]
    L += _table("rise_constraint", m4, cs, None, [[mpw["high"][s] for s in cs]], NS, 8)
    if "low" in mpw:
        L += _table("fall_constraint", m4, cs, None, [[mpw["low"][s] for s in cs]], NS, 8)
    L += ["      }", "      internal_power () {"]
    L += _table("rise_power", ps, s_, None, [[pas[s]["clk_rise"] for s in s_]], PJ, 8)
    L += _table("fall_power", ps, s_, None, [[pas[s]["clk_fall"] for s in s_]], PJ, 8)
    L += ["      }", "    }"]
    # constrained data pins: D (or SI) and the alternates (scan-in)
    edge = "falling" if latch else "rising"
    for pin, cons, pz in [(sp.data, r["cons"], pas)] + [(p, r[f"cons_{p}"], r[f"passive_{p}"]) for p, _ in sp.alt]:
        L += _in_head(pin, g, cap("c_d_rise", pz), cap("c_d_fall", pz))
        if not latch:
            L.insert(len(L) - 4, '      nextstate_type : "data";')
        for what in ("hold", "setup"):
            L += ["      timing () {", f'        related_pin : "{sp.clock}";', f"        timing_type : {what}_{edge};"]
            for e in ("rise", "fall"):
                t = cons[f"{what}_{e}"]
                L += _table(f"{e}_constraint", c4, cs, cs, [[t[(ds, ck)] for ck in cs] for ds in cs], NS, 8)
            L += ["      }"]
        L += ["      internal_power () {"]
        L += _table("rise_power", ps, s_, None, [[pz[s]["d_rise"] for s in s_]], PJ, 8)
        L += _table("fall_power", ps, s_, None, [[pz[s]["d_fall"] for s in s_]], PJ, 8)
        L += ["      }", "    }"]
    for pin in sp.static:
        pz = r[f"passive_{pin}"]
        L += _in_head(pin, g, cap("c_d_rise", pz), cap("c_d_fall", pz)) + ["    }"]
    if latch:
        L += ["    latch (IQ,IQN) {", f'      enable : "{sp.clock}";', f'      data_in : "{sp.data}";', "    }"]
    elif sp.outs:
        sel = sp.static[0]
        for k in range(nbits - 1):
            src = sp.data if k == 0 else f"IQ{k - 1}"
            L += [f"    ff (IQ{k},IQN{k}) {{", f'      clocked_on : "{sp.clock}";',
                  f'      next_state : "({sel}&{src})|(!{sel}&IQ{k})";', "    }"]
    else:
        L += ["    ff (IQ,IQN) {", f'      clocked_on : "{sp.clock}";',
              f'      next_state : "{sp.next_state or sp.data}";', "    }"]
    return "\n".join(L + ["  }"]) + "\n"


def _provenance(corner, cnd, g, quick, cells) -> str:   # no wall time in the file: a cached rerun would state 0 s
    ns = lambda xs, k=1e9: ", ".join(f"{x * k:.4g}" for x in xs)
    return ("/* ucfg-cellport " + (kit.corner(corner).liberty) + f": {len(cells or [])} cells characterized "
            f"with ngspice on their Magic extractions (parasitic C), corner {corner} "
            f"({cnd.vdd:g} V, {cnd.temp:g} C), one ngspice session for the corner.\n"
            + ("   Grid: REDUCED (first and last kit index, --quick), not for sign-off.\n" if quick else
               "   Grid: the kit's own indices, full: delay/transition/power 7x7 "
               f"(input slew {ns(g['slew'])} ns x load {ns(g['load'], 1e12)} pF), setup/hold 4x4 and "
               f"min_pulse_width 4 (slew {ns(g['cslew'])} ns), bisection to {TM.RES * 1e12:g} ps.\n")
            + "   Wall time per cell and corner (one cold run): reports/lib_timing.md.\n*/\n")


def header(corner: str, cnd, g: dict, quick: bool, cells=None) -> str:
    text = kit.stdcell_lib(kit_base(corner)).read_text()
    head = _provenance(corner, cnd, g, quick, cells) + text[text.index("library ("):text.index("  cell (")]
    old = re.search(r"library \((\w+)\)", head).group(1)
    name = kit.corner(corner).liberty
    head = head.replace(old, name)
    head = re.sub(r"nom_voltage : [\d.]+", f"nom_voltage : {cnd.vdd:g}", head)
    head = re.sub(r"nom_temperature : [-\d.]+", f"nom_temperature : {cnd.temp:g}", head)
    head = re.sub(r"(operating_conditions \(\w+\) \{\s*process : [\d.]+;\s*temperature : )[-\d.]+(;\s*voltage : )[\d.]+",
                  lambda m: f"{m.group(1)}{cnd.temp:g}{m.group(2)}{cnd.vdd:g}", head)
    head = re.sub(r'comment : "[^"]*";',
                  f'comment : "ucfg-cellport, characterized with ngspice, corner {corner}";', head, count=1)
    # the kit's date and revision describe the kit's file, not ours; no run date either (a cached
    # rerun would change the committed file without changing a number)
    head = re.sub(r'  date : "[^"]*";\n', "", head, count=1)
    head = re.sub(r'revision : "[^"]*";', f'revision : "ucfg {_version()}";', head, count=1)
    if quick:   # reduced-grid templates (CI); the full grid uses the kit's templates unchanged
        s_, l_, cs = (_row(g[k], NS if k != "load" else PF) for k in ("slew", "load", "cslew"))
        head += (f'  lu_table_template (TIMING_DELAY_q) {{\n    variable_1 : input_net_transition;\n'
                 f'    variable_2 : total_output_net_capacitance;\n    index_1 ("{s_}");\n    index_2 ("{l_}");\n  }}\n'
                 f'  power_lut_template (POWER_q) {{\n    variable_1 : input_transition_time;\n'
                 f'    variable_2 : total_output_net_capacitance;\n    index_1 ("{s_}");\n    index_2 ("{l_}");\n  }}\n'
                 f'  lu_table_template (CONSTRAINT_q) {{\n    variable_1 : constrained_pin_transition;\n'
                 f'    variable_2 : related_pin_transition;\n    index_1 ("{cs}");\n    index_2 ("{cs}");\n  }}\n'
                 f'  lu_table_template (mpw_CONSTRAINT_q) {{\n    variable_1 : constrained_pin_transition;\n'
                 f'    index_1 ("{cs}");\n  }}\n'
                 f'  power_lut_template (passive_POWER_q) {{\n    variable_1 : input_transition_time;\n'
                 f'    index_1 ("{s_}");\n  }}\n')
    return head


def _version() -> str:
    from importlib.metadata import PackageNotFoundError, version
    try:
        return version("ucfg")
    except PackageNotFoundError:
        return "unreleased"


WALL: dict = {}       # (cell, corner) -> wall seconds of characterize()


def _timed(c, corner, quick, kind, vdd, net=None):
    t = time.time()
    r = characterize(c, corner, quick, kind, vdd, net)
    WALL[(c, corner)] = time.time() - t
    return r


def inputs_key(cell: str, corner: str, quick=False, kind=None, vdd=None, net=None) -> str:
    """What a cell's Liberty group is a function of: the netlist it was simulated on (the canonical
    extraction, identical from one extraction of a layout to the next), the bench semantics
    (sim.SIM_VERSION), the cell's bench description, the operating point and the grid."""
    import hashlib
    net = net or sim.dut_netlist(cell, kind)
    parts = (sim.SIM_VERSION, cell, repr(spec(cell)), repr(cond(corner, vdd)), repr(grid(corner, quick)),
             net.kind, net.digest)
    return hashlib.sha256("|".join(parts).encode()).hexdigest()[:16]


_KEY_RE = re.compile(r"^    /\* ucfg inputs (\w+)")


def current(cell: str, corner: str) -> bool:
    """The cell's group in the committed Liberty of `corner` records today's inputs key: its tables
    are what characterizing it now would give (ucfg build's summary reads them instead of simulating)."""
    group = _groups(paths.VIEWS / "lib" / f"{kit.corner(corner).liberty}.lib").get(cell)
    return bool(group) and _key_of(group) == inputs_key(cell, corner)


def _stamped(text: str, key: str, net) -> str:
    """The group with its inputs key as the first line inside `cell (X) {` (a Liberty comment)."""
    head, _, rest = text.partition("\n")
    return (f"{head}\n    /* ucfg inputs {key}: {net.kind} netlist {net.digest}, "
            f"benches v{sim.SIM_VERSION} */\n{rest}")


def _groups(dest) -> dict:
    """cell -> group text of an existing full-grid Liberty file (empty for a reduced grid)."""
    if not dest.is_file():
        return {}
    text = dest.read_text()
    if "Grid: REDUCED" in text:
        return {}
    from ..datasheet import _block
    return {m.group(1): m.group(0) + _block(text, m.end() - 1) + "}\n"
            for m in re.finditer(r"^  cell \((\w+)\) \{$", text, re.M)}


def prior_constraints(cell: str, corner: str, slews: list) -> dict:
    """{data pin: {kind: {(data slew, clock slew): s}}} from the cell's group in views/lib (empty where
    there is none or its tables are not on this grid): setup/hold tables, rows the data slews."""
    from ..datasheet import _block
    group = _groups(paths.VIEWS / "lib" / f"{kit.corner(corner).liberty}.lib").get(cell)
    out: dict = {}
    if not group:
        return out
    for m in re.finditer(r"^    pin \((\w+)\) \{$", group, re.M):
        pin = m.group(1)
        for t in re.finditer(r"timing \(\) \{", pin_text := _block(group, m.end() - 1)):
            body = _block(pin_text, t.end() - 1)
            kind = re.search(r"timing_type : (setup|hold)_(?:rising|falling);", body)
            if not kind:
                continue
            for e in ("rise", "fall"):
                tab = re.search(rf"{e}_constraint \(\w+\) \{{\s*index_1 \(\"([^\"]*)\"\);\s*"
                                rf"index_2 \(\"([^\"]*)\"\);\s*values \((.*?)\);", body, re.S)
                if not tab:
                    continue
                rows = [[float(x) * 1e-9 for x in r.split(",")] for r in re.findall(r'"([^"]+)"', tab.group(3))]
                idx = [float(x) * 1e-9 for x in tab.group(1).split(",")]
                if len(idx) != len(slews) or any(abs(a - b) > 1e-15 for a, b in zip(idx, slews)) \
                        or len(rows) != len(slews) or any(len(r) != len(slews) for r in rows):
                    continue
                out.setdefault(pin, {})[f"{kind.group(1)}_{e}"] = {
                    (ds, cs): rows[i][j] for i, ds in enumerate(slews) for j, cs in enumerate(slews)}
    return out


def prior_pulse_widths(cell: str, corner: str, slews: list) -> dict:
    """{'high'|'low': {clock slew: s}} from the cell's min_pulse_width tables in views/lib (rise_constraint:
    the high phase, fall_constraint: the low one); empty where there is none or not on this grid."""
    from ..datasheet import _block
    group = _groups(paths.VIEWS / "lib" / f"{kit.corner(corner).liberty}.lib").get(cell)
    out: dict = {}
    for t in re.finditer(r"timing \(\) \{", group or ""):
        body = _block(group, t.end() - 1)
        if "timing_type : min_pulse_width;" not in body:
            continue
        for e, phase in (("rise", "high"), ("fall", "low")):
            tab = re.search(rf"{e}_constraint \(\w+\) \{{\s*index_1 \(\"([^\"]*)\"\);\s*values \(\s*\\?\s*\"([^\"]*)\"", body)
            if not tab:
                continue
            idx = [float(x) * 1e-9 for x in tab.group(1).split(",")]
            vals = [float(x) * 1e-9 for x in tab.group(2).split(",")]
            if len(idx) == len(slews) == len(vals) and all(abs(a - b) <= 1e-15 for a, b in zip(idx, slews)):
                out[phase] = dict(zip(slews, vals))
    return out


def _key_of(group: str) -> str | None:
    line = group.split("\n", 2)[1] if group.count("\n") > 1 else ""
    m = _KEY_RE.match(line)
    return m.group(1) if m else None


def write(corner: str, cells: list[str], out_dir=None, quick=False, kind=None, vdd=None) -> str:
    """Characterize `cells` at `corner` (all their benches in the corner's one ngspice session) and
    write the corner's Liberty atomically; the session is closed when the corner is done.

    A cell whose group in the existing file records the same inputs key (inputs_key) is not
    characterized again: its group is kept as it is. So a fresh checkout's `make cells` re-signs
    off every layout and rewrites the committed Liberty only where a layout, a bench or a bench
    description changed. Cells not named keep their groups too (a cell is never half updated)."""
    t0 = time.time()
    out_dir = out_dir or (paths.VIEWS / "lib")
    dest = out_dir / f"{kit.corner(corner).liberty}.lib"
    old = {} if quick else _groups(dest)
    nets = {c: sim.dut_netlist(c, kind) for c in cells}
    keys = {c: inputs_key(c, corner, quick, kind, vdd, nets[c]) for c in cells}
    current = [c for c in cells if c in old and _key_of(old[c]) == keys[c]]
    todo = [c for c in cells if c not in current]
    if current:
        print(f"[lib] {corner}: {', '.join(current)}: inputs unchanged, group kept from {dest}", flush=True)
    try:
        def one(c):
            # reset after: with one cell, pmap runs it in the caller's own context
            token = progress.CELL.set((todo.index(c) + 1, len(todo)))
            try:
                return _timed(c, corner, quick, kind, vdd, nets[c])
            finally:
                progress.CELL.reset(token)
        res = sim.pmap(one, todo)
    finally:
        sim.close_sessions(kit.corner(corner).name)
    walls = time.time() - t0
    WALL[("*", corner)] = walls
    CHARACTERIZED.setdefault(corner, []).extend(todo)
    cnd, g = cond(corner, vdd), grid(corner, quick)
    out_dir.mkdir(parents=True, exist_ok=True)
    groups = {r["cell"]: _stamped(cell_text(r), keys[r["cell"]], nets[r["cell"]]) for r in res}
    known = set(paths.cell_names())
    kept = [] if quick else [(c, t) for c, t in old.items() if c not in groups and c in known]
    groups.update(kept)
    text = header(corner, cnd, g, quick, sorted(groups)) + "".join(groups[c] for c in sorted(groups)) + "}\n"
    tmp = dest.with_suffix(".lib.tmp")
    tmp.write_text(text)
    os.replace(tmp, dest)
    print(f"[lib] {corner}: {dest} ({len(todo)} cells characterized"
          + (f", {len(kept)} kept: {', '.join(c for c, _ in kept)}" if kept else "")
          + f", {walls:.0f} s)", flush=True)
    return str(dest)


CHARACTERIZED: dict = {}     # corner -> cells this process characterized (not kept)


# ---------------------------------------------------------------- command
def add_arguments(p):
    p.add_argument("cells", nargs="*", help="cells (default: every cell with an extraction)")
    p.add_argument("--corner", default="tt,ss,ff", help="comma list (tt,ss,ff,sf,fs)")
    p.add_argument("--quick", action="store_true", help="reduced grid (first and last index), for CI")
    p.add_argument("--netlist", choices=("pex", "sch"), default=None, help="default: pex if extracted")
    p.add_argument("--out", default=None, help="output folder (default views/lib)")
    p.add_argument("--bench", action="store_true",
                   help="benchmark: characterize the named cells cold at one corner into build/bench/ and "
                        "record transients, simulated time, CPU and wall seconds (reports/lib_timing.md)")


def run(args):
    from pathlib import Path
    corners = [kit.corner(c).name for c in args.corner.split(",")]
    if args.bench:
        from . import benchmark
        if len(corners) != 1 or args.out or args.quick or args.netlist:
            raise KitError("ucfg lib --bench: one corner, no --out, --quick or --netlist")
        for c in args.cells:
            spec(c)
        benchmark.run(args.cells, corners[0])
        return 0
    cells = args.cells or _every_cell()
    if not cells:
        raise KitError("no characterizable cell has an extraction yet (run 'ucfg build')")
    for c in cells:
        spec(c)
    out = Path(args.out) if args.out else None
    # corners in parallel; the ngspice limit (one single-thread session per core, UCFG_JOBS may lower it)
    # is enforced in sim's session pool
    t0 = time.time()
    sim.pmap(lambda k: write(k, cells, out, args.quick, args.netlist), corners, workers=sim.max_parallel())
    # the cells whose groups were written from simulations now (the others were kept: inputs unchanged)
    done = [c for c in cells if all(c in CHARACTERIZED.get(k, ()) for k in corners)]
    ran = bool(done) and all(sim.SPICE_SECONDS.get((c, k), 0) > 0 for c in done for k in corners)
    if out is None and not args.quick:
        # the datasheets' tables are read from views/lib: refresh them with the Liberty they quote
        from .. import datasheet
        for c in cells:
            if paths.gds(c).is_file():
                print(f"[lib] datasheet {c}: {datasheet.write(c, want_pdf=False)[0]}", flush=True)
    if args.quick or not done:
        return 0        # nothing was characterized: the cost report still describes the committed groups
    if ran:
        _timing_report(done, corners, time.time() - t0, out)
    else:
        _cost_report(done, corners, out)
    return 0


def _timing_report(cells, corners, total, out=None):
    """reports/lib_timing.md after a run that simulated: per corner its wall time, per cell and corner
    the ngspice CPU seconds of its benches (sim.TALLY: the session's /proc CPU time per exchange), and
    the totals that spec/figures.toml reads (fig.lib-cold: the slowest corner's wall; fig.lib-cpu: the
    sum row)."""
    ns = sim._NS.rstrip("-")
    # one column of sim.TALLY summed over a cell's benches at a corner (0 transients, 2 CPU s, 4 iterations,
    # 5 runs without an iteration count)
    col = lambda i, cell, corner: sum(v[i] for k, v in sim.TALLY.items() if k[0] == cell and k[1] == corner)
    cpu = lambda cell, corner: col(2, cell, corner)
    runs = lambda cell, corner: col(0, cell, corner)
    slowest = max(WALL.get(("*", k), 0) for k in corners)
    L = ["# `make lib` cost", "",
         f"Command: `{'UCFG_CACHE_NS=' + ns + ' ' if ns else ''}ucfg lib --corner {','.join(corners)}"
         f"{_named(cells)}{' --out ' + str(out) if out else ''}` ({len(cells)} cells, the kit's full "
         f"grids: 7x7 delay/transition/power, 4x4 setup/hold, 4 min_pulse_width, searches to {TM.RES * 1e12:g} ps). "
         f"One ngspice session (one `ngspice -p` process, one thread) per corner, {min(len(corners), sim.max_parallel())} "
         f"corners at a time (UCFG_JOBS={sim.max_parallel()}), {os.cpu_count()} cores, "
         f"load average {os.getloadavg()[0]:.1f} at the end. Whole run **{total:.0f} s**"
         + (f" (cache namespace '{ns}': every bench ran)." if ns else
            "; benches cached from earlier runs are not counted below."), "",
         "Inside a corner's session the decks of all its cells run one after the other, so a corner's wall "
         "time is about the sum of its cells' ngspice times. Setup/hold and pulse-width searches start from "
         "the committed Liberty's values where it has the cell's tables (liberty.prior_constraints, "
         "prior_pulse_widths): a boundary that did not move costs its far end and two probes.", "",
         f"Slowest corner wall time: **{slowest / 60:.1f} min**", "",
         "| corner | wall s | transients |", "|---|---:|---:|"]
    L += [f"| {k} | {WALL.get(('*', k), 0):.0f} | {sum(runs(c, k) for c in cells)} |" for k in corners]
    L += ["", "Per cell and corner: ngspice CPU seconds of its benches in this run.", "",
          "| cell | " + " | ".join(f"{c} CPU s" for c in corners) + " |",
          "|---|" + "---:|" * len(corners)]
    for cell in cells:
        L.append(f"| {cell} | " + " | ".join(f"{cpu(cell, c):.0f}" for c in corners) + " |")
    L.append("| sum | " + " | ".join(f"{sum(cpu(x, c) for x in cells):.0f}" for c in corners) + " |")
    # Newton iterations: the count that does not move with the machine's load (sim.TALLY, `rusage totiter`)
    from .benchmark import iterations_text
    its = lambda cells_, corner: iterations_text(*(sum(col(i, c, corner) for c in cells_) for i in (4, 5)))
    L += ["", "Per cell and corner: Newton iterations of its benches (ngspice's own count, `rusage totiter` after "
          "every transient; two full runs of the same decks gave the same count for every cell and corner).", "",
          "| cell | " + " | ".join(f"{c} iterations" for c in corners) + " |", "|---|" + "---:|" * len(corners)]
    for cell in cells:
        L.append(f"| {cell} | " + " | ".join(its([cell], c) for c in corners) + " |")
    L.append("| all cells | " + " | ".join(its(cells, c) for c in corners) + " |")
    from ..util import write_atomic
    write_atomic(_report_path(out), _with_bench(_report_path(out), "\n".join(L) + "\n"))


def _with_bench(path, text: str) -> str:
    """The report's new text, keeping its benchmark section (ucfg lib --bench writes that one)."""
    from .benchmark import SECTION
    old = path.read_text() if path.is_file() else ""
    i = old.find(SECTION)
    return text if i < 0 else text.rstrip("\n") + "\n\n" + old[i:]


def _report_path(out=None):
    """reports/lib_timing.md, or beside the Liberty files of a run written elsewhere (--out)."""
    from pathlib import Path
    return (Path(out) if out else paths.REPORTS) / "lib_timing.md"


def _specs():
    from .spec import SPECS
    return SPECS


def _every_cell() -> list[str]:
    """What `ucfg lib` characterizes when no cell is named: every built cell with a bench description."""
    return [c for c in paths.cell_names() if paths.pex(c).is_file() and c in _specs()]


def _named(cells) -> str:
    """' A B' when the run named its cells, '' when it took every characterizable built cell."""
    return "" if sorted(cells) == sorted(_every_cell()) else " " + " ".join(cells)


def _cost_report(cells, corners, out=None):
    """The same table when results came from the cache: no wall time for the run, but each bench's
    ngspice seconds as recorded when it ran (sim.COST), so the cost per cell and corner is still a
    measured figure; benches cached without a recorded time are counted apart."""
    untimed = sum(sim.UNTIMED.get((c, k), 0) for c in cells for k in corners)
    L = ["# `make lib` cost", "",
         f"Command: `ucfg lib --corner {','.join(corners)}{_named(cells)}{' --out ' + str(out) if out else ''}` ({len(cells)} cells, "
         f"the kit's full grids, bisection to {TM.RES * 1e12:g} ps). This run took some results from the cache "
         "(build/CELL/sim), so its wall time says nothing; the table gives, per cell and corner, the ngspice "
         "seconds of every bench the Liberty uses, as measured when that bench ran (one corner's session runs its "
         "benches one after the other, so a cold corner's wall time is about its column's sum). The runs shared "
         f"a {os.cpu_count()}-core machine with other ngspice processes, which stretches these seconds."
         + (f" {untimed} benches came from cache entries without a recorded time and are not counted." if untimed else ""),
         "", "| cell | " + " | ".join(f"{c} ngspice s" for c in corners) + " |", "|---|" + "---:|" * len(corners)]
    for cell in cells:
        L.append(f"| {cell} | " + " | ".join(f"{sim.COST.get((cell, c), 0):.0f}" for c in corners) + " |")
    L.append("| sum | " + " | ".join(f"{sum(sim.COST.get((x, c), 0) for x in cells):.0f}" for c in corners) + " |")
    from ..util import write_atomic
    write_atomic(_report_path(out), _with_bench(_report_path(out), "\n".join(L) + "\n"))
