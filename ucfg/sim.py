"""ngspice with the kit models: netlist provider, one batch session per deck, .meas parsing, cache.

Every deck runs in its own folder under build/CELL/sim/... with the kit's .spiceinit beside it
(ngspice reads .spiceinit from the cwd) and PDK=ihp-sg13g2 (the machine may preset another kit).
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from . import kit, paths
from .kit import KitError

SIM_VERSION = "1"   # bump when bench semantics change: part of every cache key


@dataclass(frozen=True)
class Netlist:
    cell: str
    kind: str           # 'pex', 'sch' or 'kit'
    subckt: str
    ports: tuple        # the netlist's own port order
    text: str           # subckt text ready for ngspice (X-prefixed devices)

    @property
    def digest(self) -> str:
        return hashlib.sha256(self.text.encode()).hexdigest()[:16]


def _subckt_ports(text: str, name: str) -> tuple:
    # continuation lines ('+') belong to the .subckt line (Magic wraps long port lists)
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", joined, re.I | re.M)
    if not m:
        raise KitError(f"no .subckt {name} in its netlist")
    return tuple(t for t in m.group(1).split() if "=" not in t)


def _kit_subckt(name: str) -> str:
    text = kit.stdcell_spice().read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends[^\n]*", text, re.I | re.M | re.S)
    if not m:
        raise KitError(f"kit cell '{name}' not in {kit.stdcell_spice()}")
    return m.group(0) + "\n"


def is_kit_cell(cell: str) -> bool:
    return cell.startswith(("sg13g2_", "kit_"))


# kit composites for comparisons: (wrapper text, kit cells used). Instances are the kit port order
# (X A0 A1 A2 A3 S0 S1 VDD VSS for mux4, X A0 A1 S VDD VSS for mux2).
def _composite(cell: str) -> tuple[str, list[str]]:
    if cell == "kit_mux8":
        return (".subckt kit_mux8 A0 A1 A2 A3 A4 A5 A6 A7 S0 S1 S2 X VDD VSS\n"
                "XL m0 A0 A1 A2 A3 S0 S1 VDD VSS sg13g2_mux4_1\n"
                "XH m1 A4 A5 A6 A7 S0 S1 VDD VSS sg13g2_mux4_1\n"
                "XO X m0 m1 S2 VDD VSS sg13g2_mux2_1\n.ends kit_mux8\n",
                ["sg13g2_mux4_1", "sg13g2_mux2_1"])
    if cell == "kit_lut4":
        c = [f"C{k}" for k in range(16)]
        lines = [".subckt kit_lut4 " + " ".join(c) + " I0 I1 I2 I3 X VDD VSS"]
        for j in range(4):
            lines.append(f"XM{j} m{j} " + " ".join(c[4 * j:4 * j + 4]) + " I0 I1 VDD VSS sg13g2_mux4_1")
        lines.append("XT X m0 m1 m2 m3 I2 I3 VDD VSS sg13g2_mux4_1")
        return "\n".join(lines) + "\n.ends kit_lut4\n", ["sg13g2_mux4_1"]
    raise KitError(f"unknown kit cell or composite '{cell}'")


COMPOSITE_CELLS = {"kit_mux8": ["sg13g2_mux4_1"] * 2 + ["sg13g2_mux2_1"], "kit_lut4": ["sg13g2_mux4_1"] * 5}


def dut_netlist(cell: str, kind: str | None = None) -> Netlist:
    """kind None: 'pex' when the extraction exists, else 'sch'; kit cells always 'kit'."""
    if cell.startswith("kit_"):
        wrap, used = _composite(cell)
        text = "".join(_kit_subckt(u) for u in used) + wrap
        return Netlist(cell, "kit", cell, _subckt_ports(text, cell), text)
    if is_kit_cell(cell):
        text = _kit_subckt(cell)
        return Netlist(cell, "kit", cell, _subckt_ports(text, cell), text)
    paths.check_cell(cell)
    if kind is None:
        kind = "pex" if paths.pex(cell).is_file() else "sch"
    if kind == "pex":
        f = paths.pex(cell)
        if not f.is_file():
            raise KitError(f"{cell}: no extraction {f} (run 'ucfg build {cell}')")
        text = f.read_text()
    elif kind == "sch":
        # CDL devices are M-prefixed; the kit models are subckts, so ngspice needs X
        text = re.sub(r"^M", "X", paths.cdl(cell).read_text(), flags=re.M)
    else:
        raise KitError(f"unknown netlist kind '{kind}' (pex, sch)")
    return Netlist(cell, kind, cell, _subckt_ports(text, cell), text)


# ---------------------------------------------------------------- running
_MEAS = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+|failed)", re.I | re.M)


def parse_meas(log: str) -> dict:
    out = {}
    for name, val in _MEAS.findall(log):
        out[name.lower()] = None if val.lower() == "failed" else float(val)
    return out


def run_deck(deck: str, rundir: Path, bench: str, corner: str, want=(), timeout=1800) -> dict:
    """Run one deck in rundir; return {measure: value}. Every name in `want` must be measured."""
    rundir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), rundir / ".spiceinit")
    (rundir / "deck.sp").write_text(deck)
    env = kit.kit_env()
    env.setdefault("OMP_NUM_THREADS", "1")
    import time
    try:
        with _slot():
            t0 = time.monotonic()
            p = subprocess.run([kit.tool("ngspice"), "-b", "deck.sp"], cwd=rundir, env=env,
                               capture_output=True, text=True, timeout=timeout)
            dt = time.monotonic() - t0
    except subprocess.TimeoutExpired:
        raise KitError(f"bench {bench} corner {corner}: ngspice timed out ({rundir})") from None
    with _LOCK:
        key = (rundir.parents[2].name if len(rundir.parents) > 2 else "?", corner)
        SPICE_SECONDS[key] = SPICE_SECONDS.get(key, 0.0) + dt
    log = p.stdout + p.stderr
    (rundir / "ngspice.log").write_text(log)
    bad = re.search(r"(timestep too small|simulation\(s\) aborted|doAnalyses: [^\n]*"
                    r"|Error: (?!measure)[^\n]*|error on line[^\n]*)", log, re.I)
    if p.returncode != 0 or bad:
        why = bad.group(1) if bad else f"exit {p.returncode}"
        raise KitError(f"bench {bench} corner {corner}: ngspice failed: {why} (log {rundir}/ngspice.log)")
    meas = parse_meas(log)
    missing = [w for w in want if meas.get(w.lower()) is None]
    if missing:
        raise KitError(f"bench {bench} corner {corner}: measurement(s) missing: "
                       f"{', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''} (log {rundir}/ngspice.log)")
    return meas


def cached_run(cell: str, corner: str, net: Netlist, bench: str, deck: str, want=(), tag="") -> dict:
    """run_deck, cached by cell, corner, netlist hash, bench name and the deck text itself."""
    key = hashlib.sha256("|".join((SIM_VERSION, cell, corner, net.digest, bench, deck)).encode()
                         ).hexdigest()[:16]
    rundir = paths.BUILD / cell / "sim" / corner / f"{bench}{tag}-{key}"
    done = rundir / "meas.json"
    if done.is_file():
        return json.loads(done.read_text())
    meas = run_deck(deck, rundir, bench, corner, want)
    tmp = done.with_suffix(".tmp")
    tmp.write_text(json.dumps(meas))
    os.replace(tmp, done)
    return meas


def max_parallel() -> int:
    # each ngspice keeps two cores busy: at most one per two cores (UCFG_JOBS may lower it)
    n = max(1, (os.cpu_count() or 2) // 2)
    return max(1, min(n, int(os.environ.get("UCFG_JOBS", n))))


_SEM = None
_LOCK = threading.Lock()
SPICE_SECONDS: dict = {}     # (cell, corner) -> ngspice wall seconds (decks run, cache hits excluded)


def _slot():
    global _SEM
    if _SEM is None:
        _SEM = threading.BoundedSemaphore(max_parallel())
    return _SEM


def pmap(fn, items):
    """fn over items in threads; run_deck's semaphore keeps ngspice sessions <= max_parallel(),
    so nested pmaps (corners > cells > benches) never oversubscribe the cores."""
    from concurrent.futures import ThreadPoolExecutor
    items = list(items)
    if len(items) <= 1 or max_parallel() == 1:
        return [fn(x) for x in items]
    with ThreadPoolExecutor(len(items)) as ex:
        return list(ex.map(fn, items))
