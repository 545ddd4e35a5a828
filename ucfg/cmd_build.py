"""Build cells: GDS, kit DRC and LVS, Magic PEX, LEF and report."""
from __future__ import annotations

import argparse
import sys


def add_arguments(p: argparse.ArgumentParser) -> None:
    from .cli import add_cell_arguments
    add_cell_arguments(p, "every cell in cells/")
    p.add_argument("--corner", default="tt", help="comma-separated corners, e.g. tt,ss (default tt)")


def run(args: argparse.Namespace) -> int:
    from . import flow, paths
    from .cli import cells_arg, corners_arg

    # validate every input before the first build writes anything
    cells = cells_arg(args, paths.laid_out_cells)
    corners = corners_arg(args.corner)
    flow.check_environment()
    if len(cells) == 1 and not args.all:
        flow.build(cells[0], corners=corners)
        return 0
    # several cells: progress per cell and step, summary table; one failure does not stop the rest
    from . import library
    failed = library.build_all(cells, corners)
    if failed:
        print(f"ucfg build: {failed} of {len(cells)} cells failed", file=sys.stderr)
        return 1
    return 0
