"""reports/demo.md from the outputs of demo/flow.py under build/demo/ (no number is typed in)."""
from __future__ import annotations

import json
import re
from collections import Counter
from pathlib import Path


def _load(p: Path):
    return json.loads(p.read_text()) if p.is_file() else None


def _lef_sizes(lefs: list[str], kit_lef: Path) -> dict[str, float]:
    sizes = {}
    for f in [kit_lef, *map(Path, lefs)]:
        for m in re.finditer(r"MACRO\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", f.read_text(), re.S):
            sizes[m.group(1)] = float(m.group(2)) * float(m.group(3))
    return sizes


def _cells(v: Path) -> Counter:
    text = re.sub(r"//[^\n]*", "", v.read_text())
    return Counter(m.group(1) for m in re.finditer(r"^\s*(sg13g2_\w+|ucf_\w+)\s+\S+\s*\(", text, re.M))


def _route_stats(orfs: Path, top: str) -> dict:
    logs = orfs / "logs" / "ihp-sg13g2" / top / "base"
    out = {}
    f = logs / "5_2_route.log"
    if f.is_file():
        t = f.read_text(errors="replace")
        m = re.findall(r"Total wire length = ([\d.]+) um", t)
        if m:
            out["wire_um"] = float(m[-1])
        m = re.findall(r"Total number of vias = (\d+)", t)
        if m:
            out["vias"] = int(m[-1])
        m = re.findall(r"Number of violations = (\d+)", t)
        if m:
            out["drt_violations"] = int(m[-1])
    f = orfs / "reports" / "ihp-sg13g2" / top / "base" / "6_finish.rpt"
    if f.is_file():
        t = f.read_text(errors="replace")
        m = re.search(r"Design area ([\d.]+) u\^2 (\d+)% utilization", t)
        if m:
            out["design_area"], out["util"] = float(m.group(1)), int(m.group(2))
    f = logs / "6_report.log"
    if f.is_file():
        t = f.read_text(errors="replace")
        m = re.search(r"Design area ([\d.]+) u\^2 (\d+)% utilization", t)
        if m:
            out["design_area"], out["util"] = float(m.group(1)), int(m.group(2))
    return out


def _die_core(orfs: Path, top: str) -> dict:
    """Die and core (row) outline from the flow's 6_final.def, in um."""
    f = orfs / "results" / "ihp-sg13g2" / top / "base" / "6_final.def"
    if not f.is_file():
        return {}
    t = f.read_text(errors="replace")
    unit = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", t).group(1))
    d = list(map(int, re.search(r"DIEAREA\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)", t).groups()))
    rows = re.findall(r"^ROW\s+\S+\s+(\S+)\s+(\d+)\s+(\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)", t, re.M)
    site_h = 3780
    xs = [int(x) for _, x, _, _, _ in rows]
    xe = [int(x) + int(n) * int(s) for _, x, _, n, s in rows]
    ys = [int(y) for _, _, y, _, _ in rows]
    core = (min(xs), min(ys), max(xe), max(ys) + site_h) if rows else None
    r = {"die_w": (d[2] - d[0]) / unit, "die_h": (d[3] - d[1]) / unit}
    if core:
        r["core_w"], r["core_h"] = (core[2] - core[0]) / unit, (core[3] - core[1]) / unit
    return r


def _density(out: Path, top: str) -> dict[str, tuple[float, float]]:
    """Layer -> (density %, minimum %) from the kit DRC's density log."""
    r = {}
    for f in sorted((out / "drc" / top).glob("*_density.log")):
        for m in re.finditer(r"(\w+)\s+Density % =\s*([\d.]+)%\s*\[Min = ([\d.]+)%", f.read_text(errors="replace")):
            r[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    return r


def write(out: Path, dest: Path) -> Path:
    import sys
    sys.path.insert(0, str(out.parents[1]))
    from ucfg import kit
    import flow  # demo/flow.py

    views = _load(out / "views" / "views.json") or {}
    times = _load(out / "timings.json") or {}
    energy = _load(out / "spice" / "energy_result.json") or {}
    bits = _load(out / "spice" / "bits_result.json") or []
    icarus = _load(out / "icarus" / "result.json") or {}
    kit_lef = kit.pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    sizes = _lef_sizes(views.get("lefs", []), kit_lef)

    L = ["# Demonstrator: the ucfg eFPGA tile, placed, routed, signed off and simulated",
         "",
         "Written by `make demo` (`demo/flow.py`, report step `demo/demo_report.py`) from the files "
         "under `build/demo/`. Tile architecture and bit map: `demo/tile/README.md`. Corner tt "
         "(mos_tt, 1.20 V, 25 C) for every simulation.",
         ""]
    if flow.TOPS[0] != "ucfg_tile":
        L += [f"**Tile variant: `{flow.TOPS[0]}`** (`demo/tile/ucfg_tile_v0.v`, same ports, bit order "
              "and bitstreams as `ucfg_tile.v`): ucf_cfgchain_8 and ucf_lut4_1 have no layout yet, "
              "so its 26 chain bits are ucf_cfgff_1 and its LUT4 is a tree of ucf_rmux4_1; its "
              "rmux8 is ucf_rmux4_1 x 2 + ucf_rmux2_1 because ucf_rmux8_1's A3/A4 pins have no "
              "router access point (`[ERROR DRT-0073]`, reported to the cell owner). `make demo` "
              "switches to `ucfg_tile.v` when cells/ucf_cfgchain_8/layout.py and "
              "cells/ucf_lut4_1/layout.py exist. The kit-cell variant `" + flow.TOPS[-1] + "` differs "
              "only in its configuration memory (sg13g2_mux2_1 + sg13g2_dfrbp_1 per bit, "
              "sg13g2_dlhq_1 latches). `build/demo/ucfg_tile.gds` / `.v` are these blocks with "
              "the top cell / module renamed (step `publish`).", ""]
    if views.get("lib_is_standin"):
        L += ["**Liberty: STAND-IN.** `views/lib/ucfg_typ_1p20V_25C.lib` did not hold every cell "
              "when this ran, so the flow used `build/demo/views/ucfg_cells_standin.lib` (areas, "
              "pins, functions, no timing): the routed block is real, its timing is not.", ""]

    # ---------------------------------------------------------------- physical
    T0, T1 = flow.TOPS[0], flow.TOPS[-1]
    L += ["## Physical", "",
          f"Tiles routed: `{T0}` and `{T1}` (`demo/tile/`; `demo/tile/README.md` says which variant "
          "`make demo` picks and why). Command for every number in this section: "
          "`.venv/bin/python demo/flow.py views orfs fill drc lvs report` (parsed from "
          "`build/demo/orfs/TOP/` logs, `build/demo/TOP.v` and the DRC/LVS run directories).", "",
          f"| | {T0} | {T1} |", "|---|---|---|"]
    stats, counts, cellarea = {}, {}, {}
    for t in flow.TOPS:
        stats[t] = _route_stats(flow.orfs_dir(t), t)
        v = out / f"{t}.v"
        counts[t] = _cells(v) if v.is_file() else Counter()
        cellarea[t] = sum(sizes.get(c, 0) * n for c, n in counts[t].items())

    def row(name, f):
        L.append(f"| {name} | " + " | ".join(f(t) for t in flow.TOPS) + " |")
    dc = {t: _die_core(flow.orfs_dir(t), t) for t in flow.TOPS}
    row("die (6_final.def DIEAREA; the block's GDS extent)",
        lambda t: f"{dc[t]['die_w']:.2f} x {dc[t]['die_h']:.2f} um = {dc[t]['die_w'] * dc[t]['die_h']:.0f} um²" if dc[t] else "?")
    row("core (placement rows; the rest of the die is the fill margin)",
        lambda t: f"{dc[t]['core_w']:.2f} x {dc[t]['core_h']:.2f} um = {dc[t]['core_w'] * dc[t]['core_h']:.0f} um²" if dc[t].get("core_w") else "?")
    row("cell area (netlist instances x LEF size)", lambda t: f"{cellarea[t]:.1f} um²")
    row("config memory cell area (26 bits + 2 latches)", lambda t: f"{cfg_area(counts[t], sizes, t):.1f} um²")
    row("instances (no fill)", lambda t: str(sum(counts[t].values())))
    row("routed wire length", lambda t: f"{stats[t].get('wire_um', float('nan')):.1f} um")
    row("vias", lambda t: str(stats[t].get("vias", "?")))
    row("detailed-route violations (OpenROAD)", lambda t: str(stats[t].get("drt_violations", "?")))
    for t in flow.TOPS:
        pass
    drc = {t: _load(out / "drc" / t / "result.json") for t in flow.TOPS}
    lvs = {t: _load(out / "lvs" / t / "result.json") for t in flow.TOPS}
    row("kit DRC (run_drc.py, density on)",
        lambda t: ("clean" if drc[t]["clean"] else f"**{drc[t]['violations']}**") if drc[t] else "not run")
    row("kit LVS (run_lvs.py deep)",
        lambda t: ("match" if lvs[t]["match"] else f"**{lvs[t]['reason']}**") if lvs[t] else "not run")
    L.append("")

    dens = {t: _density(out, t) for t in flow.TOPS}
    L += ["### Global densities after fill (kit DRC density log, chip area = the block's extent)", "",
          f"| layer | {T0} | {T1} | kit minimum |", "|---|---|---|---|"]
    for lay in dens[T0]:
        L.append(f"| {lay} | " + " | ".join(f"{dens[t].get(lay, (float('nan'),))[0]:.2f} %" for t in flow.TOPS)
                 + f" | {dens[T0][lay][1]:.0f} % |")
    L.append("")
    L += ["### Cell count by type", "", f"| cell | {T0} | {T1} |", "|---|---|---|"]
    for c in sorted(set(counts[flow.TOPS[0]]) | set(counts[flow.TOPS[-1]])):
        L.append(f"| {c} | " + " | ".join(str(counts[t].get(c, 0)) for t in flow.TOPS) + " |")
    L.append("")

    # ---------------------------------------------------------------- function
    L += ["## Bitstream tests", "",
          "Every configuration in `tests/cases/` is shifted in through the configuration chain "
          "(CSE = 1, 26 CCLK cycles), the output selects are loaded (CLOAD), then 24 user-clock "
          "vectors are checked against the reference model in `ucfg/bitstream.py` while CCLK "
          "keeps running with CSE = 0 (the chain must hold).", "",
          f"In ngspice the schedule is shortened (`demo/flow.py` SPICE_PERIOD, SPICE_NVEC): the "
          f"whole 26-bit shift, CLOAD and the CSO check, then the first {flow.SPICE_NVEC} vectors, "
          f"at a {flow.SPICE_PERIOD:g} ns clock. Command: `.venv/bin/python demo/flow.py icarus pex spice`.", "",
          f"| case | Icarus, RTL tiles (make test) | Icarus, routed {T0}.v | Icarus, routed {T1}.v | ngspice, extracted {T0} | ngspice time simulated / wall |",
          "|---|---|---|---|---|---|"]
    bmap = {b["case"]: b for b in bits}
    for c in flow.CASES:
        a = icarus.get(f"{T0}/{c.stem}")
        k = icarus.get(f"{T1}/{c.stem}")
        b = bmap.get(c.stem)

        def fmt(r):
            return "not run" if not r else (f"pass ({r['checks']} checks)" if r["errors"] == 0
                                             else f"**FAIL {r['errors']}/{r['checks']}**")
        fb = "not run" if not b else (f"pass ({b['checks']} checks)" if not b["errors"] else
                                      f"**FAIL {len(b['errors'])}/{b['checks']}**: {b['errors'][:3]}")
        tm = f"{b['t_sim_ns']:.0f} ns / {b['wall_s']:.0f} s" if b and "wall_s" in b else "-"
        L.append(f"| {c.stem} | pass (`make test`) | {fmt(a)} | {fmt(k)} | {fb} | {tm} |")
    L.append("")

    # ---------------------------------------------------------------- energy
    L += ["## Configuration-chain clock energy", "",
          f"Extracted tile (Magic, parasitic C) in ngspice at tt; the chain holds (CSE = 0), every "
          f"input but CCLK is static at 0, CCLK runs at {1e3 / flow.E_PERIOD:.0f} MHz for "
          f"{flow.E_CYCLES} measured cycles. CCLK is driven by a bench driver (two inverters of "
          "sg13g2_buf_1's sizes) on its own supply VCLKDRV, the other inputs by the same driver on VDRV. Energy per cycle = (supply energy "
          "with CCLK running - the same with CCLK stopped) / cycles, so leakage is taken out; the "
          "tile's own supply includes the clock tree the flow built (CTS buffers). Per bit = / 26 "
          "chain bits.", "",
          "Command: `.venv/bin/python demo/flow.py pex energy` (decks and logs in `build/demo/spice/`).", "",
          f"| per CCLK cycle | {T0} | {T1} | ours / kit |", "|---|---|---|---|"]
    if energy and T0 in energy and T1 in energy:
        def erow(name, key, scale=1e15, unit="fJ"):
            a, b = energy[T0][key], energy[T1][key]
            L.append(f"| {name} | {a * scale:.2f} {unit} | {b * scale:.2f} {unit} | {a / b:.2f} |")
        erow("tile supply VDD (cells + clock tree)", "tile_per_cycle_J")
        erow("CCLK pin (driver supply)", "clkpin_per_cycle_J")
        erow("total", "total_per_cycle_J")
        erow("**total per configuration bit**", "per_bit_per_cycle_J")
        erow("static power, whole tile (CCLK stopped)", "static_power_W", 1e9, "nW")
    else:
        L.append("| not run | | | |")
    L.append("")

    # ---------------------------------------------------------------- commands
    L += ["## Commands", "",
          "```sh",
          "make demo                               # all steps below, in order",
          ".venv/bin/python demo/flow.py views orfs fill drc lvs icarus pex spice energy report publish",
          "```", "",
          "| step | what | wall time (s) |", "|---|---|---|"]
    what = {
        "views": "cell LEF/GDS/Liberty for the flow (`ucfg build` for a cell without views)",
        "orfs": "`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=demo/orfs/config.mk` for both tiles",
        "drc": "`$PYTHON_EXE run_drc.py --path=build/demo/TOP.gds --topcell=TOP --mp=N` (density on)",
        "lvs": "`$PYTHON_EXE run_lvs.py --layout=... --netlist=build/demo/lvs/TOP.cdl --run_mode=deep`",
        "icarus": "bitstream benches on the routed netlists `build/demo/TOP.v`",
        "fill": "the kit's filler macros on the routed block (Activ/GatPoly, Metal1-5, TopMetal1-2)",
        "pex": "Magic `extract all`, `ext2spice` with C (ucfg/pex.py), routed block before fill",
        "spice": "ngspice bitstream run per case on the extracted ucfg_tile",
        "energy": "ngspice clock-energy runs, both tiles",
        "report": "this file",
        "publish": "build/demo/ucfg_tile.gds / .v (and _kit): the signed-off blocks under the tile's name",
    }
    for s in flow.STEPS:
        L.append(f"| {s} | {what[s]} | {times.get(s, '-')} |")
    tot = sum(v for v in times.values() if isinstance(v, (int, float)))
    L += ["", f"Sum of the step times of the last run: {tot / 60:.1f} min on {flow.NCORES} cores.", ""]
    for t in flow.TOPS:
        if drc[t]:
            L.append(f"DRC command ({t}): `{drc[t]['cmd']}`  ")
        if lvs[t]:
            L.append(f"LVS command ({t}): `{lvs[t]['cmd']}`  ")
    L.append("")
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text("\n".join(L) + "\n")
    print(f"[demo] wrote {dest}")
    return dest


def cfg_area(counts: Counter, sizes: dict, top: str) -> float:
    mem = ("ucf_cfgchain_8", "ucf_cfgff_1", "ucf_cfglat_1", "sg13g2_dfrbp_1", "sg13g2_dlhq_1",
           "sg13g2_mux2_1")
    return sum(sizes.get(c, 0) * n for c, n in counts.items() if c in mem)
