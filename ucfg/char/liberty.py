"""Liberty writer (`ucfg lib`): one file per corner under views/lib/, kit units, style and indices.

The library header (units, thresholds, templates) is the kit's own, renamed, so our tables use the
kit's index values and time together with sg13g2_stdcell. Files are written atomically, and only
after every cell of that corner characterized: no partial Liberty.
"""
from __future__ import annotations

import os
import re
import time

from .. import kit, paths, sim
from ..kit import KitError
from . import energy as E
from . import timing as TM
from .spec import cond, grid, spec

NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12


def area(cell: str) -> float:
    lef = paths.VIEWS / "lef" / f"{cell}.lef"
    m = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text()) if lef.is_file() else None
    if not m:
        raise KitError(f"{cell}: no LEF SIZE in {lef} (run 'ucfg build {cell}')")
    return round(float(m.group(1)) * float(m.group(2)), 4)


def characterize(cell: str, corner: str, quick=False, kind=None, vdd=None) -> dict:
    net = sim.dut_netlist(cell, kind)
    sp, cnd, g = spec(cell), cond(corner, vdd), grid(corner, quick)
    pts = [(s, c) for s in g["slew"] for c in g["load"]]
    jobs = {
        "clkq": lambda: TM.clk_q(net, sp, cnd, pts),
        "cons": lambda: TM.constraints(net, sp, cnd, list(TM.KINDS), g["cslew"]),
        "mpw": lambda: TM.min_pulse(net, sp, cnd, g["cslew"]),
        "passive": lambda: E.passive(net, sp, cnd, g["slew"]),
        "energy": lambda: E.energy(net, sp, cnd, ncyc=10),
    }
    res = dict(zip(jobs, sim.pmap(lambda f: f(), jobs.values())))
    return {"cell": cell, "spec": sp, "cond": cnd, "grid": g, "net": net, **res}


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
    return f"{t(spec.clock, ck)}&{t(spec.data, dv)}&{t(spec.out, q)}"


def cell_text(r: dict) -> str:
    sp, g = r["spec"], r["grid"]
    s_, l_, cs = g["slew"], g["load"], g["cslew"]
    by = {(p["slew"], p["load"]): p for p in r["clkq"]}
    grid2 = lambda key, sc=1: [[by[(s, c)][key] * sc for c in l_] for s in s_]
    q7 = "TIMING_DELAY_7x7ds1" if len(s_) == 7 else "TIMING_DELAY_q"
    p7 = "POWER_7x7ds1" if len(s_) == 7 else "POWER_q"
    c4 = "CONSTRAINT_4x4" if len(cs) == 4 else "CONSTRAINT_q"
    m4 = "mpw_CONSTRAINT_4x4" if len(cs) == 4 else "mpw_CONSTRAINT_q"
    ps = "passive_POWER_7x1ds1" if len(s_) == 7 else "passive_POWER_q"
    leak = r["energy"]["leak"]
    L = [f"  cell ({r['cell']}) {{", f"    area : {area(r['cell'])};",
         f"    cell_leakage_power : {sum(leak.values()) / len(leak) * PW:.6g};"]
    for (ck, dv, q), w in sorted(leak.items()):
        L += ["    leakage_power () {", f"      value : {w * PW:.6g};",
              f'      when : "{_when(sp, ck, dv, q)}";', "    }"]
    # output pin
    L += [f"    pin ({sp.out}) {{", '      direction : "output";', '      function : "IQ";',
          f"      min_capacitance : {l_[0] * PF:.6g};", f"      max_capacitance : {l_[-1] * PF:.6g};",
          "      timing () {", f'        related_pin : "{sp.clock}";', "        timing_sense : non_unate;",
          "        timing_type : rising_edge;"]
    for name, key in (("cell_rise", "rise"), ("rise_transition", "tr_rise"),
                      ("cell_fall", "fall"), ("fall_transition", "tr_fall")):
        L += _table(name, q7, s_, l_, grid2(key), NS, 8)
    L += ["      }", "      internal_power () {", f'        related_pin : "{sp.clock}";']
    L += _table("rise_power", p7, s_, l_, grid2("e_rise"), PJ, 8)
    L += _table("fall_power", p7, s_, l_, grid2("e_fall"), PJ, 8)
    L += ["      }", "    }"]
    # clock pin
    pas = r["passive"]
    cap = lambda key: sum(pas[s][key] for s in s_) / len(s_)
    mpw = r["mpw"]
    L += [f"    pin ({sp.clock}) {{", "      clock : true;", '      direction : "input";',
          f"      max_transition : {s_[-1] * NS:.6g};",
          f"      capacitance : {(cap('c_clk_rise') + cap('c_clk_fall')) / 2 * PF:.6g};",
          f"      rise_capacitance : {cap('c_clk_rise') * PF:.6g};",
          f"      fall_capacitance : {cap('c_clk_fall') * PF:.6g};",
          "      timing () {", f'        related_pin : "{sp.clock}";', "        timing_type : min_pulse_width;"]
    L += _table("rise_constraint", m4, cs, None, [[mpw["high"][s] for s in cs]], NS, 8)
    L += _table("fall_constraint", m4, cs, None, [[mpw["low"][s] for s in cs]], NS, 8)
    L += ["      }", "      internal_power () {"]
    L += _table("rise_power", ps, s_, None, [[pas[s]["clk_rise"] for s in s_]], PJ, 8)
    L += _table("fall_power", ps, s_, None, [[pas[s]["clk_fall"] for s in s_]], PJ, 8)
    L += ["      }", "    }"]
    # data pin
    cons = r["cons"]
    L += [f"    pin ({sp.data}) {{", '      direction : "input";', '      nextstate_type : "data";',
          f"      max_transition : {s_[-1] * NS:.6g};",
          f"      capacitance : {(cap('c_d_rise') + cap('c_d_fall')) / 2 * PF:.6g};",
          f"      rise_capacitance : {cap('c_d_rise') * PF:.6g};",
          f"      fall_capacitance : {cap('c_d_fall') * PF:.6g};"]
    for what in ("hold", "setup"):
        L += ["      timing () {", f'        related_pin : "{sp.clock}";', f"        timing_type : {what}_rising;"]
        for edge in ("rise", "fall"):
            t = cons[f"{what}_{edge}"]
            L += _table(f"{edge}_constraint", c4, cs, cs, [[t[(ds, ck)] for ck in cs] for ds in cs], NS, 8)
        L += ["      }"]
    L += ["      internal_power () {"]
    L += _table("rise_power", ps, s_, None, [[pas[s]["d_rise"] for s in s_]], PJ, 8)
    L += _table("fall_power", ps, s_, None, [[pas[s]["d_fall"] for s in s_]], PJ, 8)
    L += ["      }", "    }",
          "    ff (IQ,IQN) {", f'      clocked_on : "{sp.clock}";', f'      next_state : "{sp.data}";', "    }",
          "  }"]
    return "\n".join(L) + "\n"


def header(corner: str, cnd, g: dict, quick: bool) -> str:
    base = corner if corner in ("tt", "ss", "ff") else "tt"
    text = kit.stdcell_lib(base).read_text()
    head = text[text.index("library ("):text.index("  cell (")]
    old = re.search(r"library \((\w+)\)", head).group(1)
    name = kit.corner(corner).liberty
    head = head.replace(old, name)
    head = re.sub(r"nom_voltage : [\d.]+", f"nom_voltage : {cnd.vdd:g}", head)
    head = re.sub(r"nom_temperature : [-\d.]+", f"nom_temperature : {cnd.temp:g}", head)
    head = re.sub(r"(operating_conditions \(\w+\) \{\s*process : [\d.]+;\s*temperature : )[-\d.]+(;\s*voltage : )[\d.]+",
                  lambda m: f"{m.group(1)}{cnd.temp:g}{m.group(2)}{cnd.vdd:g}", head)
    head = head.replace('comment : "IHP Microelectronics GmbH, 2025";',
                        f'comment : "ucfg-cellport, characterized with ngspice, corner {corner}";')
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


def write(corner: str, cells: list[str], out_dir=None, quick=False, kind=None, vdd=None) -> str:
    t0 = time.time()
    res = sim.pmap(lambda c: characterize(c, corner, quick, kind, vdd), cells)
    walls = time.time() - t0
    cnd, g = res[0]["cond"], res[0]["grid"]
    text = header(corner, cnd, g, quick) + "".join(cell_text(r) for r in res) + "}\n"
    out_dir = out_dir or (paths.VIEWS / "lib")
    out_dir.mkdir(parents=True, exist_ok=True)
    dest = out_dir / f"{kit.corner(corner).liberty}.lib"
    tmp = dest.with_suffix(".lib.tmp")
    tmp.write_text(text)
    os.replace(tmp, dest)
    print(f"[lib] {corner}: {dest} ({len(cells)} cells, {walls:.0f} s)", flush=True)
    return str(dest)


# ---------------------------------------------------------------- command
def add_arguments(p):
    p.add_argument("cells", nargs="*", help="cells (default: every cell with an extraction)")
    p.add_argument("--corner", default="tt,ss,ff", help="comma list (tt,ss,ff,sf,fs)")
    p.add_argument("--quick", action="store_true", help="reduced grid (first and last index), for CI")
    p.add_argument("--netlist", choices=("pex", "sch"), default=None, help="default: pex if extracted")
    p.add_argument("--out", default=None, help="output folder (default views/lib)")


def run(args):
    from pathlib import Path
    corners = [kit.corner(c).name for c in args.corner.split(",")]
    cells = args.cells or [c for c in paths.cell_names() if paths.pex(c).is_file() and c in _specs()]
    if not cells:
        raise KitError("no characterizable cell has an extraction yet (run 'ucfg build')")
    for c in cells:
        spec(c)
    out = Path(args.out) if args.out else None
    # corners in parallel; the ngspice limit (one per two cores) is enforced in sim.run_deck
    sim.pmap(lambda k: write(k, cells, out, args.quick, args.netlist), corners)
    return 0


def _specs():
    from .spec import SPECS
    return SPECS
