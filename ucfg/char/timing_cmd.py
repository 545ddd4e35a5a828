"""`ucfg char CELL --arcs clk_q,setup,hold`: a table at one stated input slew and load."""
from __future__ import annotations

from .. import sim
from ..kit import KitError
from . import timing as TM
from .spec import cond, spec

ARCS = ("clk_q", "setup", "hold")


def char(cell, arcs=ARCS, corner="tt", vdd=None, slew=18.6e-12, load=1e-15, kind=None) -> dict:
    bad = [a for a in arcs if a not in ARCS]
    if bad:
        raise KitError(f"unknown arc(s) {', '.join(bad)} (known: {', '.join(ARCS)})")
    net, sp, cnd = sim.dut_netlist(cell, kind), spec(cell), cond(corner, vdd)
    out = {"cell": cell, "corner": cnd.corner, "vdd": cnd.vdd, "slew": slew, "load": load, "netlist": net.kind}
    if "clk_q" in arcs:
        out["clk_q"] = TM.clk_q(net, sp, cnd, [(slew, load)])[0]
    kinds = [k for k in TM.KINDS if k.split("_")[0] in arcs]
    if kinds:
        c = TM.constraints(net, sp, cnd, kinds, [slew])
        out.update({k: c[k][(slew, slew)] for k in kinds})
    return out


def table(r) -> str:
    ps = lambda x: f"{x * 1e12:8.1f}"
    L = [f"{r['cell']} ({r['netlist']}) corner {r['corner']} VDD {r['vdd']:g} V, input slew "
         f"{r['slew'] * 1e12:g} ps (20-80 %), load {r['load'] * 1e15:g} fF, delays 50 %-50 %",
         f"{'arc':<14}{'rise ps':>9}{'fall ps':>9}"]
    if "clk_q" in r:
        L.append(f"{'clk->Q':<14}{ps(r['clk_q']['rise'])} {ps(r['clk_q']['fall'])}")
        L.append(f"{'Q transition':<14}{ps(r['clk_q']['tr_rise'])} {ps(r['clk_q']['tr_fall'])}")
    for a in ("setup", "hold"):
        if f"{a}_rise" in r:
            L.append(f"{a + ' (D)':<14}{ps(r[a + '_rise'])} {ps(r[a + '_fall'])}")
    return "\n".join(L)


def add_arguments(p):
    p.add_argument("cell")
    p.add_argument("--arcs", default="clk_q,setup,hold")
    p.add_argument("--corner", default="tt")
    p.add_argument("--vdd", type=float, default=None)
    p.add_argument("--slew", type=float, default=18.6e-12, help="input slew 20-80 %% in s")
    p.add_argument("--load", type=float, default=1e-15, help="Q load in F")
    p.add_argument("--netlist", choices=("pex", "sch"), default=None)


def run(args):
    r = char(args.cell, [a.strip() for a in args.arcs.split(",")], args.corner, args.vdd,
             args.slew, args.load, args.netlist)
    print(table(r))
    return 0
