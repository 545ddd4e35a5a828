"""Print the one list of what is unmet (spec/ against the last make test's results).

Exit 0 when the list was printed (empty or not); with --release, exit 1 while it holds a row
(no release while anything is unmet).
"""
from __future__ import annotations

from pathlib import Path


def add_arguments(p) -> None:
    p.add_argument("--results", type=Path, default=None,
                   help="pytest JUnit file (default build/test-results/junit.xml, written by make test)")
    p.add_argument("--release", action="store_true", help="exit 1 while the list is not empty")


def run(args) -> int:
    from . import unmet_list as unmet
    items = unmet.unmet(results=args.results)
    print(unmet.report(items, results=args.results))
    return 1 if (args.release and items) else 0
