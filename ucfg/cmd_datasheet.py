"""One-page datasheet: build/CELL/CELL_datasheet.pdf and views/datasheet/CELL.md."""
from __future__ import annotations

import argparse


def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("cells", nargs="*", metavar="CELL", help="cell names (see cells/)")
    p.add_argument("--all", action="store_true", help="every cell that has a layout built")
    p.add_argument("--md-only", action="store_true", help="only views/datasheet/CELL.md (no PDF)")


def run(args: argparse.Namespace) -> int:
    from . import datasheet, paths
    from .kit import KitError
    if bool(args.cells) == bool(args.all):
        raise KitError("give cell names or --all (not both)")
    cells = [c for c in paths.cell_names() if paths.gds(c).is_file()] if args.all else args.cells
    for c in cells:
        paths.check_cell(c)
    for c in cells:
        md, pdf = datasheet.write(c, want_pdf=not args.md_only)
        print(f"{c}: {md}" + (f" {pdf}" if pdf else ""))
    return 0
