"""Warm the result cache of one cell and corner from several processes: `ucfg lib` runs a corner's
benches in one ngspice session, one after the other, which leaves a multi-core machine idle while
ucf_cfgchain_8 bisects its 64 setup/hold points on the whole 8-bit extraction (hours per corner).

    python -m ucfg.char.warm CELL CORNER --list         # the parts, one per line
    python -m ucfg.char.warm CELL CORNER PART           # run one part into build/CELL/sim/CORNER
    python -m ucfg.char.warm ucf_cfgchain_8 ss --list | xargs -P 6 -n 1 python -m ucfg.char.warm ucf_cfgchain_8 ss
    ucfg lib --corner ss ucf_cfgchain_8                 # then writes the Liberty from the cache

Each part builds its decks and probes exactly as liberty.characterize does (same circuit, same
order of points inside a constraint kind, so the same neighbour guesses and the same cache keys):
the Liberty is the one a single session would write, only sooner.
"""
from __future__ import annotations

import sys
from .. import kit, sim
from ..kit import KitError
from . import energy as E
from . import timing as TM
from .liberty import alt_spec, dq_spec, static_spec
from .spec import cond, grid, spec


def parts(cell: str, corner: str) -> list[str]:
    sp, g = spec(cell), grid(corner)
    if sp.kind == "comb":           # one deck per arc and input slew, and the static pins' deck
        return [f"arc:{a.pin}:{i}" for a in sp.arcs for i in range(len(g["slew"]))] + ["static"]
    out = [f"cons:{k}" for k in TM.KINDS] + ["energy", "passive"]
    out += [f"clkq:{i}" for i in range(len(g["slew"]))]
    out += [f"mpw:{ph}" for ph in (("high",) if sp.kind == "latch" else ("high", "low"))]
    out += [f"cons_{p}:{k}" for p, _ in sp.alt for k in TM.KINDS] + [f"passive_{p}" for p, _ in sp.alt]
    out += [f"passive_{p}" for p in sp.static]
    return out + (["dq"] if sp.kind == "latch" else [])


def run(cell: str, corner: str, part: str) -> None:
    if part not in parts(cell, corner):
        raise KitError(f"{cell} {corner}: unknown part '{part}' (see --list)")
    net = sim.dut_netlist(cell, None)
    sp, cnd, g = spec(cell), cond(corner), grid(corner)
    pts = [(s, c) for s in g["slew"] for c in g["load"]]
    what, _, arg = part.partition(":")
    if what.startswith("cons_"):       # a further constrained data pin
        TM.constraints(net, alt_spec(sp, what[5:]), cnd, list(TM.KINDS), g["cslew"], only=(arg,))
    elif what == "cons":
        TM.constraints(net, sp, cnd, list(TM.KINDS), g["cslew"], only=(arg,))
    elif what == "mpw":
        TM.min_pulse(net, sp, cnd, g["cslew"], only=(arg,))
    elif what == "arc":             # as timing.comb does it for this arc and slew
        pin, i = arg.split(":")
        s = sorted({s for s, _ in pts})[int(i)]
        arc = next(a for a in sp.arcs if a.pin == pin)
        TM._stretched(TM._comb_deck, net, sp, cnd, arc, [p for p in pts if p[0] == s], "")
    elif what == "static":
        E.comb_static(net, sp, cnd, g["slew"][0])
    elif what == "clkq":
        s = sorted({s for s, _ in pts})[int(arg)]
        TM.clk_q(net, sp, cnd, [p for p in pts if p[0] == s])
    elif what == "energy":
        E.energy(net, sp, cnd, ncyc=10)
    elif what == "passive":
        E.passive(net, sp, cnd, g["slew"])
    elif what == "dq":
        TM.comb(net, dq_spec(sp), cnd, pts)
    elif what[8:] in dict(sp.alt):     # passive_PIN of a further data pin
        E.passive(net, alt_spec(sp, what[8:]), cnd, g["slew"])
    else:                              # passive_PIN of a static pin
        E.passive(net, static_spec(sp, what[8:]), cnd, [g["slew"][0]])
    print(f"[warm] {cell} {corner} {part}: done (build/{cell}/sim/{corner})", flush=True)


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    cell, corner, part = argv
    try:
        corner = kit.corner(corner).name
        if part == "--list":
            print("\n".join(parts(cell, corner)))
        else:
            run(cell, corner, part)
    except KitError as e:
        print(f"ucfg.char.warm: {e}", file=sys.stderr)
        return 2
    finally:
        sim.close_sessions()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
