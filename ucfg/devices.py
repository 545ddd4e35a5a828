"""Transistors from the kit's own Magic device generator, one GDS per distinct device, cached.

Python writes a Magic Tcl script and runs Magic in batch; each (type, W) is generated once and kept
in build/devices keyed by its parameters. Gate contacts and Via1 stacks are switched off: the cell
router draws gate contacts where the wiring needs them, and cells stay on Metal1.
"""
from __future__ import annotations

import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import kit, spec
from .paths import BUILD
from .util import hang_guard

CACHE = BUILD / "devices"


@dataclass(frozen=True)
class Device:
    kind: str          # sg13_lv_nmos | sg13_lv_pmos
    w: float           # um, one finger
    l: float = kit.L_MIN

    @property
    def key(self) -> str:
        return f"{self.kind}_w{self.w:.3f}_l{self.l:.3f}".replace(".", "p")

    @property
    def gds(self) -> Path:
        return CACHE / f"{self.key}.gds"


TCL_ONE = """load {top} -silent
box 0 0 0 0
magic::gencell sg13g2::{kind} M1 w {w} l {l} nf 1 m 1 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 guard 0
gds write {out}
"""


def generate(devices) -> None:
    """Make the GDS of every device not yet in the cache, in one Magic session."""
    todo = sorted({d for d in devices if not d.gds.exists()}, key=lambda d: d.key)
    if not todo:
        return
    CACHE.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=CACHE) as tmp:
        tcl = "".join(TCL_ONE.format(top=d.key, kind=d.kind, w=f"{d.w:g}", l=f"{d.l:g}",
                                     out=f"{tmp}/{d.key}.gds") for d in todo)
        script = Path(tmp) / "gen.tcl"
        script.write_text(tcl + "quit -noprompt\n")
        cmd = [kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(script)]
        guard_s = spec.limit("guard.magic_device_s")     # a hang guard only: never a verdict
        try:
            r = subprocess.run(cmd, cwd=tmp, env=kit.kit_env(), capture_output=True, text=True, timeout=guard_s)
        except subprocess.TimeoutExpired:
            raise hang_guard(f"Magic device generator ({len(todo)} devices)", guard_s,
                             "spec/limits.toml [guard] magic_device_s") from None
        for d in todo:
            made = Path(tmp) / f"{d.key}.gds"
            if not made.exists():
                tail = (r.stdout + r.stderr).strip().splitlines()[-3:]
                raise kit.KitError(f"Magic did not generate {d.key}: {' | '.join(tail)}")
            os.replace(made, d.gds)
