"""`python -m ucfg.char.libdiff [--by-kind] OLD.lib NEW.lib`: where two Liberty files of one corner differ,
per cell and table kind: the largest difference (ps for delays, transitions and constraints; % for power
tables, capacitances and leakage) and where. With --by-kind, per table kind over all cells; for delays and
transitions also the largest relative difference among values over 10 ps (a report's summary). OLD may be
a git revision's file: `REV:views/lib/FILE.lib`."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

from .. import paths
from ..datasheet import _block

TIME = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")


def _text(ref: str) -> str:
    if ":" in ref and not Path(ref).is_file():
        return subprocess.run(["git", "show", ref], cwd=paths.REPO, capture_output=True, text=True, check=True).stdout
    return Path(ref).read_text()


def tables(text: str) -> dict:
    """{(cell, 'PIN<-RELATED TYPE TABLE#k'): [values]} for every values() table of every pin's timing and
    internal_power groups, plus each pin's capacitance and the cell's leakage as one-value tables."""
    out = {}
    for m in re.finditer(r"^  cell \((\w+)\) \{$", text, re.M):
        cell, body = m.group(1), _block(text, m.end() - 1)
        leak = re.search(r"cell_leakage_power : ([-+0-9.eE]+);", body)
        if leak:
            out[(cell, "cell cell_leakage_power")] = [float(leak.group(1))]
        for pin in re.finditer(r"^    pin \((\w+)\) \{$", body, re.M):
            pb = _block(body, pin.end() - 1)
            cap = re.search(r"^      capacitance : ([-+0-9.eE]+);", pb, re.M)
            if cap:
                out[(cell, f"{pin.group(1)} capacitance")] = [float(cap.group(1))]
            for k, t in enumerate(re.finditer(r"(timing|internal_power) \(\) \{", pb)):
                tb = _block(pb, t.end() - 1)
                rel = re.search(r"related_pin : \"(\w+)\"", tb)
                typ = re.search(r"timing_type : (\w+);", tb)
                tag = f"{pin.group(1)}<-{rel.group(1) if rel else '-'} {typ.group(1) if typ else t.group(1)}"
                for v in re.finditer(r"(\w+) \(\w+\) \{[^{}]*?values \((.*?)\);", tb, re.S):
                    nums = [float(x) for x in re.findall(r"[-+]?[0-9.]+(?:[eE][-+]?\d+)?", v.group(2))]
                    out[(cell, f"{tag} {v.group(1)}#{k}")] = nums
    return out


def diff(old: str, new: str) -> list[str]:
    a, b = tables(old), tables(new)
    rows = {}
    for key in sorted(set(a) & set(b)):
        cell, what = key
        kind = what.split()[-1].split("#")[0]
        if len(a[key]) != len(b[key]):
            continue
        if kind in TIME:
            d = max(abs(x - y) * 1e3 for x, y in zip(a[key], b[key]))
            unit = "ps"
        else:
            d = max(abs(x - y) / abs(x) * 100 if x else abs(y) * 100 for x, y in zip(a[key], b[key]))
            unit = "%"
        r = rows.setdefault((cell, kind, unit), [0.0, ""])
        if d > r[0]:
            r[:] = [d, what.rsplit("#", 1)[0]]
    L = ["| cell | table | largest difference | where |", "|---|---|---:|---|"]
    L += [f"| {c} | {k} | {d:.2f} {u} | {w} |" for (c, k, u), (d, w) in sorted(rows.items())]
    missing = sorted({k[0] for k in set(a) ^ set(b)})
    if missing:
        L.append(f"(tables in one file only, cells: {', '.join(missing)})")
    return L


def by_kind(old: str, new: str) -> list[str]:
    """The largest difference of each table kind over all cells and where: ps for times, and for delays and
    transitions also the largest relative one among values over 10 ps (it may lie elsewhere); % of the
    former value otherwise."""
    a, b = tables(old), tables(new)
    best: dict = {}
    for key in sorted(set(a) & set(b)):
        cell, what = key
        kind = what.split()[-1].split("#")[0]
        if len(a[key]) != len(b[key]):
            continue
        where = f"{cell} {what.rsplit('#', 1)[0]}"
        for x, y in zip(a[key], b[key]):
            r = best.setdefault(kind, {"d": (-1.0, ""), "rel": (-1.0, "")})
            if kind in TIME:
                d = abs(x - y) * 1e3
                if not kind.endswith("constraint") and abs(x) >= 0.01 and abs(x - y) / abs(x) * 100 > r["rel"][0]:
                    r["rel"] = (abs(x - y) / abs(x) * 100, where)
            else:
                d = abs(x - y) / abs(x) * 100 if x else abs(y) * 100
            if d > r["d"][0]:
                r["d"] = (d, where)
    L = ["| table | largest difference | where | largest relative (times over 10 ps) | where |",
         "|---|---:|---|---:|---|"]
    for kind, r in sorted(best.items()):
        unit = "ps" if kind in TIME else "%"
        rel = f"{r['rel'][0]:.2f} % | {r['rel'][1]}" if r["rel"][0] >= 0 else "| "
        L.append(f"| {kind} | {r['d'][0]:.2f} {unit} | {r['d'][1]} | {rel} |")
    return L


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    kinds = "--by-kind" in argv
    argv = [x for x in argv if x != "--by-kind"]
    if len(argv) != 2:
        print("usage: python -m ucfg.char.libdiff [--by-kind] OLD.lib NEW.lib (OLD may be REV:path)", file=sys.stderr)
        return 2
    try:
        print("\n".join((by_kind if kinds else diff)(_text(argv[0]), _text(argv[1]))))
    except (OSError, subprocess.CalledProcessError) as e:
        print(f"libdiff: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
