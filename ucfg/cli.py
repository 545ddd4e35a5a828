"""`ucfg` command line.

Each subcommand is a module with `add_arguments(parser)` and `run(args) -> int`, listed in
SUBCOMMANDS. To add one (char, setup-drift, energy, compare, lib ...), write the module and add a
line; a listed module that is not importable yet is left out of the help instead of breaking
every other command. Any kit.KitError becomes one line on stderr and exit code 2.
"""
from __future__ import annotations

import argparse
import importlib
import sys

from .kit import KitError

SUBCOMMANDS: dict[str, str] = {
    "build": "ucfg.cmd_build",
    "datasheet": "ucfg.cmd_datasheet",
    "bitstream": "ucfg.cmd_bitstream",
    "char": "ucfg.char.timing_cmd",
    "setup-drift": "ucfg.char.drift",
    "energy": "ucfg.char.report",
    "compare": "ucfg.char.compare",
    "lib": "ucfg.char.liberty",
    "unmet": "ucfg.cmd_unmet",
}


def add_cell_arguments(p: argparse.ArgumentParser, all_help: str) -> None:
    p.add_argument("cells", nargs="*", metavar="CELL", help="cell names (see cells/)")
    p.add_argument("--all", action="store_true", help=all_help)


def cells_arg(args: argparse.Namespace, every) -> list[str]:
    """The named cells, or every() with --all; each checked (KitError) before anything is written."""
    from . import paths
    from .kit import KitError
    if bool(args.cells) == bool(args.all):
        raise KitError("give cell names or --all (not both)")
    cells = every() if args.all else args.cells
    for c in cells:
        paths.check_cell(c)
    return cells


def corners_arg(text: str) -> list[str]:
    """'tt,ss' -> ['tt', 'ss'], each checked against the kit's corners (KitError if unknown)."""
    from . import kit
    return [kit.corner(c.strip()).name for c in text.split(",") if c.strip()]


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="ucfg", description="ucfg-cellport cell flow for IHP SG13G2")
    sub = p.add_subparsers(dest="command", required=True)
    for name, modname in SUBCOMMANDS.items():
        try:
            mod = importlib.import_module(modname)
        except ModuleNotFoundError as e:
            if e.name and modname.startswith(e.name):   # not written yet; a broken import still raises
                continue
            raise
        sp = sub.add_parser(name, help=(mod.__doc__ or "").strip().splitlines()[0] if mod.__doc__ else None)
        mod.add_arguments(sp)
        sp.set_defaults(_run=mod.run)
    return p


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        return int(args._run(args) or 0)
    except KitError as e:
        print(f"ucfg {args.command}: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
