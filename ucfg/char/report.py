"""`ucfg energy CELL --alpha 0.1,1 --idle`: energy per cycle, clock-only energy, leakage per bit."""
from __future__ import annotations

from .. import sim
from . import energy as E
from .spec import cond, spec


def energy(cell, alphas=(0.1, 1.0), corner="tt", vdd=None, fclk=100e6, kind=None, ncyc=20) -> dict:
    net, sp, cnd = sim.dut_netlist(cell, kind), spec(cell), cond(corner, vdd)
    r = E.energy(net, sp, cnd, fclk=fclk, alphas=tuple(alphas), ncyc=ncyc)
    r.update(cell=cell, corner=cnd.corner, vdd=cnd.vdd, fclk=fclk, netlist=net.kind, bits=sp.bits)
    return r


def table(r, idle=True) -> str:
    fj = lambda x: f"{x * 1e15:9.2f}"
    L = [f"{r['cell']} ({r['netlist']}) corner {r['corner']} VDD {r['vdd']:g} V, fclk {r['fclk'] / 1e6:g} MHz; "
         "CLK and D through sg13g2_buf_1 on own supplies, buffer alone subtracted (fJ per cycle)",
         f"{'case':<12}{'cell VDD':>9}{'CLK pin':>9}{'sum':>9}{'D pin':>9}"]
    for k, v in r.items():
        if isinstance(v, dict) and "cell" in v and not k.endswith("_bit") and (idle or not k.startswith("idle")):
            name = {"idle0": "clock D=0", "idle1": "clock D=1"}.get(k, "alpha " + k[1:])
            L.append(f"{name:<12}{fj(v['cell'])}{fj(v['clk'])}{fj(v['total'])}{fj(v['d'])}")
    bits = r.get("bits", 1)
    if bits > 1:
        L.append(f"per bit ({bits} bits): " + ", ".join(
            f"{k[:-4]} {v['total'] * 1e15:.2f} fJ" for k, v in r.items() if k.endswith("_bit") and isinstance(v, dict)
            and (idle or not k.startswith("idle"))))
    L.append(f"hold leakage per bit (CLK low, D = Q): {r['leak_hold_per_bit'] * 1e12:.1f} pW")
    return "\n".join(L)


def add_arguments(p):
    p.add_argument("cell")
    p.add_argument("--alpha", default="0.1,1")
    p.add_argument("--idle", action="store_true", help="also clock-only energy with D held 0 and 1")
    p.add_argument("--corner", default="tt")
    p.add_argument("--vdd", type=float, default=None)
    p.add_argument("--fclk", type=float, default=100e6)
    p.add_argument("--netlist", choices=("pex", "sch"), default=None)
    p.add_argument("--report", action="store_true", help="also write the table into reports/CELL.md")


def run(args):
    r = energy(args.cell, [float(a) for a in args.alpha.split(",")], args.corner, args.vdd,
               args.fclk, args.netlist)
    t = table(r, args.idle)
    print(t)
    if args.report:
        write_section(args.cell, "ucfg energy", f"Produced by `{command_line()}`.\n\n```\n{t}\n```\n")
    return 0


# ---------------------------------------------------------------- reports/CELL.md section
def command_line() -> str:
    """This run's command as a user would type it, for the 'Produced by' line of a report section."""
    import shlex
    import sys
    return " ".join(shlex.quote(x) for x in ["ucfg", *sys.argv[1:]])


MARK = "<!-- ucfg char: everything below is written by ucfg.char.report.write_section -->"


def write_section(cell: str, title: str, body: str) -> str:
    """Replace (or append) section `## title` below MARK in reports/CELL.md; the part above MARK
    is the build report (ucfg/report.py keeps everything from MARK on when it rewrites the file)."""
    from .. import paths
    from ..util import write_atomic
    f = paths.REPORTS / f"{cell}.md"
    text = f.read_text() if f.is_file() else f"# {cell}\n"
    head, _, tail = text.partition(MARK)
    secs = {}
    order = []
    for blk in ("\n" + tail).split("\n## ")[1:]:
        name, _, rest = blk.partition("\n")
        secs[name.strip()] = rest.strip("\n")
        order.append(name.strip())
    if title not in secs:
        order.append(title)
    secs[title] = body.strip("\n")
    out = head.rstrip("\n") + "\n\n" + MARK + "\n" + "".join(f"\n## {n}\n\n{secs[n]}\n" for n in order)
    write_atomic(f, out)
    return str(f)
