"""`ucfg compare CELL KITCELL [KITCELL ...]`: the same benches on every netlist in one run, side by
side, ratio ours/kit. Flops and latches: area, CLK (EN) pin capacitance, clock-to-Q, setup, hold,
energy at alpha 0.1 and 1, clock-only energy (cell supply, CLK pin, total), leakage -- per bit for
multi-bit cells. Combinational cells: area, delay per arc, input capacitances, energy per output
transition, leakage. Kit composites (kit_mux8 = 2 mux4 + mux2, kit_lut4 = 5 mux4) are measured as
one netlist of kit cells."""
from __future__ import annotations

import re

from .. import kit, paths, sim
from . import energy as E
from . import liberty as LB
from . import timing as TM
from .report import energy
from .spec import Arc, cond, spec
from .timing_cmd import char
from dataclasses import replace

SLEW, LOAD = 18.6e-12, 1e-15


def _area(cell):
    if cell in sim.COMPOSITE_CELLS:
        return sum(_area(c) for c in sim.COMPOSITE_CELLS[cell])
    if sim.is_kit_cell(cell):
        text = kit.stdcell_lib("tt").read_text()
        m = re.search(rf"cell \({re.escape(cell)}\)\s*\{{\s*area : ([\d.]+)", text)
        return float(m.group(1))
    return LB.area(cell)


def _seq(cell, corner, kind, per_bit=False):
    sp = spec(cell)
    net = sim.dut_netlist(cell, kind)
    c = char(cell, corner=corner, slew=SLEW, load=LOAD, kind=kind)
    e = energy(cell, corner=corner, kind=kind)
    pas = E.passive(net, sp, cond(corner), [SLEW])[SLEW]
    b = sp.bits
    pb = " per bit" if b > 1 or per_bit else ""
    row = {"area um2" + pb: _area(cell) / b, "CLK pin cap fF" + pb: (pas["c_clk_rise"] + pas["c_clk_fall"]) / 2 * 1e15 / b,
           "clk->Q rise ps": c["clk_q"]["rise"] * 1e12, "clk->Q fall ps": c["clk_q"]["fall"] * 1e12}
    if sp.kind == "latch":
        dq = TM.comb(net, replace(sp, kind="comb", ties={**sp.ties, sp.clock: "vdd"}, arcs=(Arc(sp.data),)),
                     cond(corner), [(SLEW, LOAD)])[sp.data][0]
        row["D->Q rise ps"], row["D->Q fall ps"] = dq["rise"] * 1e12, dq["fall"] * 1e12
    for k in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        row[k.replace("_", " D ") + " ps"] = c[k] * 1e12
    for case, name in (("a0.1", "alpha 0.1"), ("a1", "alpha 1")):
        row[f"E {name} total fJ{pb}"] = e[case]["total"] * 1e15 / b
    for case, name in (("idle0", "clock-only D=0"), ("idle1", "clock-only D=1")):
        for part, pn in (("cell", "cell"), ("clk", "CLK pin"), ("total", "total")):
            row[f"E {name} {pn} fJ{pb}"] = e[case][part] * 1e15 / b
    row["hold leakage pW" + pb] = e["leak_hold_per_bit"] * 1e12
    return row


def _comb(cell, corner, kind):
    sp, cnd = spec(cell), cond(corner)
    net = sim.dut_netlist(cell, kind)
    arcs = TM.comb(net, sp, cnd, [(SLEW, LOAD)])
    st = E.comb_static(net, sp, cnd, SLEW)
    row = {"area um2": _area(cell)}
    for a in sp.arcs:
        p = arcs[a.pin][0]
        row[f"{a.pin}->{sp.out} rise ps"] = p["rise"] * 1e12
        row[f"{a.pin}->{sp.out} fall ps"] = p["fall"] * 1e12
    pts = [arcs[a.pin][0] for a in sp.arcs]
    row["worst arc delay ps"] = max(max(p["rise"], p["fall"]) for p in pts) * 1e12
    row["data input cap fF (mean)"] = sum((p["c_in_rise"] + p["c_in_fall"]) / 2 for p in pts) / len(pts) * 1e15
    if sp.static:
        row["config input cap fF (mean)"] = sum(st["caps"].values()) / len(st["caps"]) * 1e15
    row["E per output transition, cell fJ"] = sum((p["e_rise"] + p["e_fall"]) / 2 for p in pts) / len(pts) * 1e15 \
        + LOAD * cnd.vdd ** 2 / 2 * 1e15
    row["E per transition, input driver fJ"] = row["data input cap fF (mean)"] * cnd.vdd ** 2 / 2
    row["E per transition total fJ"] = row["E per output transition, cell fJ"] + row["E per transition, input driver fJ"]
    row["leakage pW (mean of states)"] = sum(st["leak"].values()) / len(st["leak"]) * 1e12
    return row


def measure(cell, corner="tt", kind=None, per_bit=False) -> dict:
    sp = spec(cell)
    row = _comb(cell, corner, kind) if sp.kind == "comb" else _seq(cell, corner, kind, per_bit)
    return {"row": row, "netlist": "kit" if sim.is_kit_cell(cell) else sim.dut_netlist(cell, kind).kind}


def compare(cell, kitcells, corner="tt", kind=None) -> dict:
    if isinstance(kitcells, str):
        kitcells = [kitcells]
    cells = [cell, *kitcells]
    # a multi-bit cell (the chain) is compared per bit: every column then says "per bit"
    per_bit = any(spec(c).bits > 1 for c in cells)
    res = sim.pmap(lambda c: measure(c, corner, kind if c == cell else None, per_bit), cells)
    return {"ours": res[0], "kits": res[1:], "cell": cell, "kitcells": list(kitcells), "corner": corner,
            "per_bit": per_bit}


def _fmt(x):
    return "-" if x is None else f"{x:.2f}"


def table(r) -> str:
    a = r["ours"]["row"]
    kits = [k["row"] for k in r["kits"]]
    head = f"| {r['corner']} | {r['cell']} ({r['ours']['netlist']}) | " + " | ".join(
        f"{k} ({x['netlist']}) | ours/{k}" for k, x in zip(r["kitcells"], r["kits"])) + " |"
    L = [head, "|---|---:|" + "---:|---:|" * len(kits)]
    keys = list(a) + [k for b in kits for k in b if k not in a]
    for key in dict.fromkeys(keys):
        cells = [_fmt(a.get(key))]
        for b in kits:
            bv, av = b.get(key), a.get(key)
            ratio = av / bv if av is not None and bv else None
            cells += [_fmt(bv), _fmt(ratio)]
        L.append(f"| {key} | " + " | ".join(cells) + " |")
    if r.get("per_bit"):
        k = "E clock-only D=0 total fJ per bit"
        L.insert(0, f"**Headline: clock-only energy per bit (cell supply + CLK pin, D=0, 100 MHz):** "
                 + ", ".join(f"{n} {_fmt(x['row'].get(k))} fJ" for n, x in
                             [(r['cell'], r['ours'])] + list(zip(r['kitcells'], r['kits']))) + "\n")
    L.append("")
    L.append("Input slew 18.6 ps (20-80 %, driver-shaped edge), load 1 fF, delays 50 %-50 %; flop/latch energy at "
             "100 MHz with CLK/D through sg13g2_buf_1, buffer alone subtracted; combinational energy per output "
             "transition from the cell supply (incl. the 1 fF load's C V^2/2) plus the input driver's C V^2/2. "
             "Comparisons, not pass marks.")
    return "\n".join(L)


def add_arguments(p):
    p.add_argument("cell")
    p.add_argument("kitcell", nargs="+")
    p.add_argument("--corner", default="tt")
    p.add_argument("--netlist", choices=("pex", "sch"), default=None)
    p.add_argument("--report", action="store_true", help="also write the table into reports/CELL.md")


def run(args):
    r = compare(args.cell, args.kitcell, args.corner, args.netlist)
    t = table(r)
    print(t)
    if args.report:
        from .report import command_line, write_section
        write_section(args.cell, "ucfg compare", f"Produced by `{command_line()}` (all netlists measured in this run).\n\n{t}\n")
    return 0
