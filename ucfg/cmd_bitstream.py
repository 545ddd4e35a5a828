"""Write demonstrator-tile bitstreams (tests/cases/NAME.json -> NAME.bits)."""
from __future__ import annotations

import argparse


def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("configs", nargs="+", metavar="CONFIG.json",
                   help="tile configurations (see ucfg/bitstream.py)")
    p.add_argument("-o", "--out", help="output file (only with one CONFIG; default: CONFIG.bits)")


def run(args: argparse.Namespace) -> int:
    from . import bitstream
    from .kit import KitError

    if args.out and len(args.configs) != 1:
        raise KitError("--out needs exactly one CONFIG")
    cfgs = [bitstream.TileConfig.load(c) for c in args.configs]   # check all before writing
    for path, cfg in zip(args.configs, cfgs):
        out = bitstream.write_case(path, args.out)
        print(f"{out}: {''.join(map(str, cfg.shift_order()))}")
    return 0
