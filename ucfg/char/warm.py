"""Warm the result cache of one cell and corner from several processes: `ucfg lib` runs a corner's
benches in one ngspice session, one after the other, which leaves a multi-core machine idle while
ucf_cfgchain_8 bisects its 64 setup/hold points on the whole 8-bit extraction (hours per corner).

    python -m ucfg.char.warm CELL CORNER --list         # the parts, one per line
    python -m ucfg.char.warm CELL CORNER PART           # run one part into build/CELL/sim/CORNER
    python -m ucfg.char.warm ucf_cfgchain_8 ss --list | xargs -P 6 -n 1 python -m ucfg.char.warm ucf_cfgchain_8 ss
    ucfg lib --corner ss ucf_cfgchain_8                 # then writes the Liberty from the cache

The parts are liberty.jobs(), the table liberty.characterize runs (same circuit, same order of
points inside a constraint kind, so the same neighbour guesses and the same cache keys): the
Liberty is the one a single session would write, only sooner.
"""
from __future__ import annotations

import sys
from .. import kit, sim
from ..kit import KitError
from .liberty import jobs


def parts(cell: str, corner: str) -> list[str]:
    return list(jobs(cell, corner))


def run(cell: str, corner: str, part: str) -> None:
    J = jobs(cell, corner)
    if part not in J:
        raise KitError(f"{cell} {corner}: unknown part '{part}' (see --list)")
    J[part]()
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
