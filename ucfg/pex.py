"""Magic batch extraction with parasitic capacitance (kit-recipes section 5, mode c).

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
    # Magic tags some C lines ' **FLOATING'; ngspice reads the '*' as a parameter and aborts
    text = re.sub(r" \*\*FLOATING$", "", raw.read_text(), flags=re.M)
    return write_atomic(out, text)
