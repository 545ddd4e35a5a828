"""One-page datasheet: build/CELL/CELL_datasheet.pdf and views/datasheet/CELL.md."""
from __future__ import annotations

import argparse


def add_arguments(p: argparse.ArgumentParser) -> None:
    from .cli import add_cell_arguments
    add_cell_arguments(p, "every cell that has a layout built")
    p.add_argument("--md-only", action="store_true", help="only views/datasheet/CELL.md (no PDF)")


def run(args: argparse.Namespace) -> int:
    from . import datasheet, paths
    from .cli import cells_arg
    cells = cells_arg(args, lambda: [c for c in paths.cell_names() if paths.gds(c).is_file()])
    for c in cells:
        md, pdf = datasheet.write(c, want_pdf=not args.md_only)
        print(f"{c}: {md}" + (f" {pdf}" if pdf else ""))
    return 0
