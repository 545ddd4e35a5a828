"""`ucfg compare CELL KITCELL`: the same benches on both netlists, side by side, ratio ours/kit."""
from __future__ import annotations

import re

from .. import kit, sim
from . import energy as E
from . import liberty as LB
from .report import energy
from .spec import cond, spec
from .timing_cmd import char


def _area(cell):
    if sim.is_kit_cell(cell):
        text = kit.stdcell_lib("tt").read_text()
        m = re.search(rf"cell \({re.escape(cell)}\)\s*\{{\s*area : ([\d.]+)", text)
        return float(m.group(1))
    return LB.area(cell)


def measure(cell, corner="tt", kind=None, slew=18.6e-12, load=1e-15) -> dict:
    c = char(cell, corner=corner, slew=slew, load=load, kind=kind)
    e = energy(cell, corner=corner, kind=kind)
    pas = E.passive(sim.dut_netlist(cell, kind), spec(cell), cond(corner), [slew])[slew]
    row = {"area um2": _area(cell), "CLK cap fF": (pas["c_clk_rise"] + pas["c_clk_fall"]) / 2 * 1e15,
           "clk->Q rise ps": c["clk_q"]["rise"] * 1e12, "clk->Q fall ps": c["clk_q"]["fall"] * 1e12}
    for k in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        row[k.replace("_", " D ") + " ps"] = c[k] * 1e12
    for case, name in (("a0.1", "alpha 0.1"), ("a1", "alpha 1")):
        row[f"E {name} total fJ"] = e[case]["total"] * 1e15
    for case, name in (("idle0", "clock-only D=0"), ("idle1", "clock-only D=1")):
        for part, pn in (("cell", "cell"), ("clk", "CLK pin"), ("total", "total")):
            row[f"E {name} {pn} fJ"] = e[case][part] * 1e15
    row["hold leakage/bit pW"] = e["leak_hold_per_bit"] * 1e12
    return {"row": row, "netlist": c["netlist"]}


def compare(cell, kitcell, corner="tt", kind=None) -> dict:
    return {"ours": measure(cell, corner, kind), "kit": measure(kitcell, corner), "cell": cell,
            "kitcell": kitcell, "corner": corner}


def table(r) -> str:
    a, b = r["ours"]["row"], r["kit"]["row"]
    L = [f"| {r['corner']} | {r['cell']} ({r['ours']['netlist']}) | {r['kitcell']} ({r['kit']['netlist']}) | ours/kit |",
         "|---|---:|---:|---:|"]
    for k in a:
        ratio = a[k] / b[k] if b[k] else float("nan")
        L.append(f"| {k} | {a[k]:.2f} | {b[k]:.2f} | {ratio:.2f} |")
    L.append("Input slew 18.6 ps (20-80 %), Q load 1 fF, 50 %-50 %; energy at 100 MHz with CLK/D through "
             "sg13g2_buf_1, buffer alone subtracted. Comparisons, not pass marks.")
    return "\n".join(L)


def add_arguments(p):
    p.add_argument("cell")
    p.add_argument("kitcell")
    p.add_argument("--corner", default="tt")
    p.add_argument("--netlist", choices=("pex", "sch"), default=None)


def run(args):
    print(table(compare(args.cell, args.kitcell, args.corner, args.netlist)))
    return 0
