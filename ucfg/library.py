"""The whole library: `ucfg build --all --corner tt,ss`.

Per cell: sign-off build (GDS, DRC, LVS, PEX, LEF, report; ucfg.flow), then at each corner the
characterizer's clock-to-Q and energy benches (ucfg.char, where the cell has a bench description),
then the library views (gathered LEF, Verilog, Liberty by the characterizer's writer) and
the datasheet. One progress line per cell and step; a summary table at the end.

Cache: the sign-off build is skipped when the hash of its inputs (the cell's CDL and layout data,
the layout generator and flow code, the kit's DRC/LVS scripts) equals the one recorded in
build/CELL/signoff.json and its outputs are all present. The benches are cached by the
characterizer (cell, corner, netlist hash, deck); the datasheet by the hash of what it reads.
A failing cell is recorded and the others still build; the caller exits non-zero if any failed.
"""
from __future__ import annotations

import hashlib
import json
import time
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from . import flow, kit, leflib, paths, report, verilog
from .kit import KitError
from .util import write_atomic

PKG = Path(__file__).resolve().parent
SIGNOFF_CODE = ["layout", "devices.py", "netlist.py", "drc.py", "lvs.py", "pex.py", "lef.py",
                "report.py", "flow.py", "kit.py", "util.py", "verilog.py", "leflib.py"]


@dataclass
class CellStatus:
    cell: str
    width: float | None = None
    drc: str = "-"
    lvs: str = "-"
    clkq: dict = field(default_factory=dict)      # corner -> (rise, fall) s
    energy: dict = field(default_factory=dict)    # corner -> {'idle': J, 'a0.1': J}
    notes: list = field(default_factory=list)
    failed: list = field(default_factory=list)    # steps that failed
    cached: bool = False


def _files_digest(files: list[Path]) -> str:
    h = hashlib.sha256()
    for f in sorted(set(files)):
        h.update(str(f.relative_to(paths.REPO) if f.is_relative_to(paths.REPO) else f).encode())
        h.update(f.read_bytes() if f.is_file() else b"<missing>")
    return h.hexdigest()[:16]


def signoff_inputs(cell: str) -> list[Path]:
    files = [p for p in paths.cell_dir(cell).rglob("*") if p.is_file() and "__pycache__" not in p.parts]
    for name in SIGNOFF_CODE:
        q = PKG / name
        files += sorted(q.rglob("*.py")) if q.is_dir() else [q]
    files += [kit.drc_script(), kit.lvs_script()]
    return files


def _stamp(cell: str) -> Path:
    return paths.BUILD / cell / "signoff.json"


def _cached_signoff(cell: str, digest: str) -> dict | None:
    f = _stamp(cell)
    if not f.is_file():
        return None
    st = json.loads(f.read_text())
    outs = [paths.gds(cell), paths.pex(cell), paths.VIEWS / "lef" / f"{cell}.lef",
            paths.REPORTS / f"{cell}.md"]
    if st.get("digest") != digest or not st.get("clean") or not all(p.is_file() for p in outs):
        return None
    return st


def signoff(cell: str, st: CellStatus) -> bool:
    digest = _files_digest(signoff_inputs(cell))
    t = time.monotonic()
    old = _cached_signoff(cell, digest)
    if old:
        st.width, st.drc, st.lvs, st.cached = old["width"], old["drc"], old["lvs"], True
        flow._step(cell, "build", t, f"cached (inputs {digest} unchanged): DRC {st.drc}, LVS {st.lvs}")
        return True
    _stamp(cell).unlink(missing_ok=True)
    try:
        r = flow.build(cell)
    except KitError as e:
        st.failed.append("signoff")
        st.notes.append(str(e))
        gds = paths.gds(cell)
        if gds.is_file():
            try:
                st.width = report.boundary(gds, cell)[0]
            except Exception:
                pass
        rep = paths.REPORTS / f"{cell}.md"
        if rep.is_file():
            txt = rep.read_text()
            st.drc = "clean" if "| DRC" in txt and "clean" in txt.split("| DRC")[1].split("\n")[0] else "FAIL"
            st.lvs = "match" if "| LVS" in txt and "match" in txt.split("| LVS")[1].split("\n")[0].lower() else "FAIL"
        flow._step(cell, "build", t, f"FAILED: {e}")
        return False
    st.width = report.boundary(r.gds, cell)[0]
    st.drc, st.lvs = r.drc.summary(), r.lvs.summary()
    write_atomic(_stamp(cell), json.dumps({"digest": digest, "clean": r.clean, "width": st.width,
                                           "drc": st.drc, "lvs": st.lvs}))
    return True


def characterize(cell: str, corners: list[str], st: CellStatus) -> None:
    """Clock-to-Q at one point (kit indices: the smallest clock slew and the second load, 23.4 fF)
    and energy per cycle at each corner. The delay comes from the Liberty's own deck for that slew
    (liberty.jobs), so a corner whose Liberty was characterized on this machine answers from the
    result cache. Energy: 20 cycles at alpha 0.1 (D changes twice, so each stored value holds for
    half the window: the S2CFF's clock energy depends on it; the Liberty's 10-cycle deck stores 1
    throughout)."""
    try:
        from . import sim
        from .char import energy as E, liberty as L, spec as S
    except ImportError as e:
        st.notes.append(f"characterizer not available ({e})")
        return
    try:
        sp = S.spec(cell)
    except KitError as e:
        flow._step(cell, "char", time.monotonic(), f"skipped: {e}")
        st.notes.append(f"not characterized: {e}")
        return
    for c in corners:
        t = time.monotonic()
        try:
            g = S.grid(c)
            pt = f"(slew {g['slew'][0] * 1e12:.1f} ps, load {g['load'][1] * 1e15:.1f} fF)"
            if L.current(cell, c):
                # the committed group is today's: its table holds the point (first slew, second load)
                _summary_from_liberty(cell, c, sp, st, t, pt)
                if sp.kind == "comb":
                    continue
                e = E.energy(sim.dut_netlist(cell, "pex"), sp, S.cond(c), alphas=(0.1,))
                st.energy[c] = {"idle": e["idle0"]["total"] / sp.bits, "a0.1": e["a0.1"]["total"] / sp.bits}
                flow._step(cell, f"char {c}", t, f"energy/bit idle {st.energy[c]['idle'] * 1e15:.2f} fJ, "
                                                  f"a=0.1 {st.energy[c]['a0.1'] * 1e15:.2f} fJ")
                continue
            J = L.jobs(cell, c)
            if sp.kind == "comb":
                # no clock: the slowest data arc at the same point; energy is per transition (ucfg compare)
                arcs = {a.pin: J[f"arc:{a.pin}:1"]()[0] for a in sp.arcs}     # second load, first slew
                pin = max(arcs, key=lambda a: max(arcs[a]["rise"], arcs[a]["fall"]))
                r = arcs[pin]
                st.clkq[c] = (r["rise"], r["fall"])
                flow._step(cell, f"char {c}", t, f"slowest arc {pin}->{sp.out} rise {r['rise'] * 1e12:.1f} ps "
                                                  f"fall {r['fall'] * 1e12:.1f} ps {pt}")
                continue
            r = J["clkq:1"]()[0]     # the second load's deck: its first point is the first slew
            st.clkq[c] = (r["rise"], r["fall"])
            e = E.energy(sim.dut_netlist(cell, "pex"), sp, S.cond(c), alphas=(0.1,))
            st.energy[c] = {"idle": e["idle0"]["total"] / sp.bits, "a0.1": e["a0.1"]["total"] / sp.bits}
            flow._step(cell, f"char {c}", t,
                       f"clk->Q rise {r['rise'] * 1e12:.1f} ps fall {r['fall'] * 1e12:.1f} ps {pt}; energy/bit "
                       f"idle {st.energy[c]['idle'] * 1e15:.2f} fJ, a=0.1 {st.energy[c]['a0.1'] * 1e15:.2f} fJ")
        except (KitError, RuntimeError) as e:
            st.failed.append(f"char {c}")
            st.notes.append(f"char {c}: {e}")
            flow._step(cell, f"char {c}", t, f"FAILED: {e}")


def _summary_from_liberty(cell, corner, sp, st, t, pt):
    """The summary's delay from the committed, current Liberty group (ns tables, the point pt)."""
    from . import datasheet
    arcs = datasheet.liberty_cell(datasheet.lib_path(corner), cell)["arcs"]
    if sp.kind == "comb":
        comb = [a for a in arcs if a["type"] == "combinational" and a["to"] == sp.out]
        a = max(comb, key=lambda a: max(a["rise"], a["fall"]))
        what = f"slowest arc {a['from']}->{sp.out}"
    else:
        a = next(a for a in arcs if a["type"] in ("rising_edge", "falling_edge") and a["to"] == sp.out)
        what = "clk->Q"
    st.clkq[corner] = (a["rise"] * 1e-9, a["fall"] * 1e-9)
    flow._step(cell, f"char {corner}", t, f"{what} rise {a['rise'] * 1e3:.1f} ps fall {a['fall'] * 1e3:.1f} ps "
                                         f"{pt} (committed Liberty, inputs unchanged)")


def liberty(cells: list[str], corners: list[str]) -> tuple[str, bool]:
    """The characterizer's Liberty writer (ucfg.char.liberty.write(corner, cells)) for the cells
    that built and have a bench description; (message, ok)."""
    try:
        from .char import liberty as L
        from .char.spec import SPECS
    except ImportError as e:
        return f"not written: no Liberty writer yet ({e})", True
    todo = [c for c in cells if c in SPECS and paths.pex(c).is_file()]
    if not todo:
        return "not written: no built cell has a bench description", True
    try:
        return ", ".join(L.write(c, todo) for c in corners) + f" ({', '.join(todo)})", True
    except (KitError, RuntimeError) as e:
        return f"FAILED: {e}", False


def _ps(x):
    return f"{x * 1e12:.0f}" if x is not None else "-"


def summary(rows: list[CellStatus], corners: list[str]) -> str:
    head = ["cell", "width um", "DRC", "LVS"] + [f"delay {c} ps (r/f)" for c in corners] + \
           [f"E/bit {c} fJ (idle/a0.1)" for c in corners] + ["status"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        cells = [r.cell, f"{r.width:.2f}" if r.width else "-", r.drc, r.lvs]
        cells += [f"{_ps(r.clkq[c][0])}/{_ps(r.clkq[c][1])}" if c in r.clkq else "-" for c in corners]
        cells += [f"{r.energy[c]['idle'] * 1e15:.2f}/{r.energy[c]['a0.1'] * 1e15:.2f}" if c in r.energy
                  else "-" for c in corners]
        cells.append(("FAILED: " + ", ".join(r.failed)) if r.failed else ("ok (cached)" if r.cached else "ok"))
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("delay: clock-to-Q (flops; the latch: EN->Q), or the slowest data arc (combinational cells), "
                 "at input slew 18.6 ps and 23.4 fF; E/bit: per clock cycle at 100 MHz over 20 cycles, "
                 "CLK pin included")
    return "\n".join(lines)


def build_all(cells: list[str], corners: list[str]) -> int:
    """Build every cell; returns the number of failed cells (the summary is printed)."""
    from .sim import max_parallel, pmap
    t0 = time.monotonic()
    rows = [CellStatus(cell) for cell in cells]

    def guarded(step):
        def run(st):
            try:
                return step(st)
            except Exception as e:       # a bug in one cell's step must not stop the others
                st.failed.append("internal")
                st.notes.append(f"{type(e).__name__}: {e}")
                traceback.print_exc()
                return False
        return run
    # sign-off: the cells' kit DRC, LVS and Magic runs side by side (one process each, at most one per
    # core as UCFG_JOBS allows); then the benches, which queue for their corner's one ngspice session
    ok = pmap(guarded(lambda st: signoff(st.cell, st)), rows, workers=max_parallel())
    for st, good in zip(rows, ok):
        if good:
            guarded(lambda st: characterize(st.cell, corners, st))(st)
    # library views
    t = time.monotonic()
    lib = leflib.write()
    flow._step("library", "lef", t, f"{lib} ({len(leflib.macros(lib))} cells)")
    t = time.monotonic()
    try:
        flow._step("library", "verilog", t, str(verilog.write()))
    except KitError as e:
        flow._step("library", "verilog", t, f"FAILED: {e}")
        rows.append(CellStatus("library verilog", failed=["verilog"], notes=[str(e)]))
    t = time.monotonic()
    msg, ok = liberty([r.cell for r in rows if not r.failed], corners)
    flow._step("library", "lib", t, msg)
    if not ok:
        rows.append(CellStatus("library liberty", failed=["liberty"], notes=[msg]))
    for st in rows:
        if st.failed or st.cell not in cells:
            continue
        t = time.monotonic()
        try:
            from . import datasheet
            md, pdf = datasheet.write(st.cell)
            flow._step(st.cell, "sheet", t, f"{md} {pdf}")
        except Exception as e:
            st.failed.append("datasheet")
            st.notes.append(f"datasheet: {e}")
            flow._step(st.cell, "sheet", t, f"FAILED: {e}")
    print()
    print(summary(rows, corners))
    for r in rows:
        for n in r.notes:
            print(f"  {r.cell}: {n}")
    failed = [r for r in rows if r.failed]
    print(f"\n{len(rows) - len(failed)} of {len(rows)} ok, {len(failed)} failed "
          f"({time.monotonic() - t0:.0f} s)", flush=True)
    return len(failed)
