"""Magic batch extraction with parasitic capacitance ("IHP SG13G2 standard-cell quick recipes
(tested)", section 5. Parasitic extraction, mode c).

Magic writes .ext files into its cwd, so it runs in a scratch dir (build/CELL/pex); the netlist is
then post-processed and moved into place atomically.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from . import kit, paths
from .util import run_tool, write_atomic

TCL = """\
gds read {gds}
load {top}
select top cell
port makeall
extract all
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o {out}
quit -noprompt
"""


def run(gds: Path, top: str, out: Path | None = None, work: Path | None = None) -> Path:
    gds = Path(gds).resolve()
    out = Path(out) if out else paths.pex(top)
    work = Path(work) if work else paths.build_dir(top) / "pex"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    raw = work / f"{top}.raw.spice"
    (work / "pex.tcl").write_text(TCL.format(gds=gds, top=top, out=raw.name))
    cmd = [kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), "pex.tcl"]
    log = work / "magic.log"
    rc = run_tool(cmd, cwd=work, log=log)
    if rc != 0 or not raw.is_file() or f".subckt {top}" not in raw.read_text():
        raise kit.KitError(f"Magic extraction of {top} failed (exit {rc}), see {log}")
    # every CDL pin must be a port of the subckt: without 'port makeall' Magic made ports of only
    # some labels ('D VDD' of ucf_s2cff_1), and such a netlist cannot be simulated
    joined = re.sub(r"\n\+", " ", raw.read_text())
    m = re.search(rf"^\.subckt {re.escape(top)}\b([^\n]*)$", joined, re.M)
    ports = set(m.group(1).split()) if m else set()
    cdl = paths.cdl(top)
    if cdl.is_file():
        c = re.search(rf"^\.SUBCKT\s+{re.escape(top)}\b([^\n]*)$", re.sub(r"\n\+", " ", cdl.read_text()),
                      re.M | re.I)
        missing = sorted(set(c.group(1).split()) - ports) if c else []
        if missing:
            raise kit.KitError(f"Magic extraction of {top}: pins {missing} are not ports (see {raw})")
    # Magic tags some C lines ' **FLOATING'; ngspice reads the '*' as a parameter and aborts
    text = re.sub(r" \*\*FLOATING$", "", raw.read_text(), flags=re.M)
    return write_atomic(out, canonical(text))


_CAP = re.compile(r"^C\d+ (\S+) (\S+) (\S+)$")


def canonical(text: str) -> str:
    """Magic's ext2spice writes the parasitic capacitors in an order (and with node pairs in an
    orientation) that changes from run to run of the same layout; sorted and renumbered they make
    the extraction of one GDS one netlist, so its hash (the characterization cache key) survives a
    re-extraction."""
    lines = text.splitlines()
    caps = [(i, _CAP.match(x)) for i, x in enumerate(lines)]
    caps = [(i, m) for i, m in caps if m]
    if not caps:
        return text
    rows = sorted((*sorted((m.group(1), m.group(2))), m.group(3)) for _, m in caps)
    first, idx = caps[0][0], {i for i, _ in caps}
    body = [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(rows)]
    kept = [x for i, x in enumerate(lines) if i not in idx]
    return "\n".join(kept[:first] + body + kept[first:]) + ("\n" if text.endswith("\n") else "")
