"""`make demo`: the eFPGA tile from Verilog to a signed-off, extracted and simulated block.

    .venv/bin/python demo/flow.py [STEP ...]      (default: all)

Steps, each writing under build/demo/:
  views   cell views for the flow: per-cell LEF (views/lef) and GDS (build/CELL, `ucfg build` is
          run for a cell that has none), Liberty (views/lib/ of the block's first corner in spec/block.toml, when it has
          every cell, else a function-only stand-in in build/demo/views/ and a warning)
  orfs    OpenROAD-flow-scripts (demo/orfs/config.mk) for ucfg_tile and ucfg_tile_kit;
          build/demo/ucfg_tile.gds, build/demo/ucfg_tile.v (and _kit)
  fill    the kit's filler.py (Activ/GatPoly/metal fill) -> build/demo/TOP.gds
  drc     kit run_drc.py on the routed GDS, density rules included (metal fill is inserted)
  lvs     kit run_lvs.py --run_mode=deep against a CDL written from the flow's netlist
  icarus  the bitstream benches on the routed netlist (kit + ucfg gate-level models)
  pex     Magic extraction of the routed tiles (parasitic C)
  spice   ngspice bitstream run of every tests/cases configuration on the extracted ucfg_tile
  energy  ngspice: config-chain clock energy per bit per cycle, ucfg_tile vs ucfg_tile_kit
  report  reports/demo.md
  publish build/demo/ucfg_tile.gds (top cell ucfg_tile) and ucfg_tile.v (and _kit); for the v0
          tile a copy with the top cell / module renamed
Each step prints its wall time; timings go to build/demo/timings.json.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from ucfg import bitstream as bs, kit, paths, sim, spec, tilebench as tb  # noqa: E402

DEMO = REPO / "demo"
OUT = paths.BUILD / "demo"
VIEWS = OUT / "views"
TOPS = ("ucfg_tile", "ucfg_tile_kit")
CELLS = ["ucf_s2cff_1", "ucf_s2cff_2", "ucf_cfgff_1", "ucf_cfglat_1", "ucf_cfgchain_8",
         "ucf_rbuf_1", "ucf_rbuf_4", "ucf_rmux2_1", "ucf_rmux4_1", "ucf_rmux8_1", "ucf_lut4_1"]
TILE_DIR = DEMO / "tile"
EXTRA_V: list[Path] = []
# The v0 tile (demo/tile/ucfg_tile_v0.v, README): same ports, bit order and bitstreams, built from
# the cells laid out today (no ucf_cfgchain_8, ucf_lut4_1) and routable by the detailed router
# (ucf_rmux8_1 is laid out, but its A3/A4 Metal1 pins sit inside a ring of the cell's own Metal2:
# `[ERROR DRT-0073] No access point`, reported to the cell owner; the v0 tile builds it from
# rmux4 + rmux2). DEMO_TILE=v0 selects it; DEMO_TILE=auto (the default) selects the full tile as
# soon as cells/CELL/layout.py exists for ucf_cfgchain_8 and ucf_lut4_1 (the rmux8 pin access
# must be fixed by then, or the orfs step stops at DRT-0073 naming the pin).
V0_MISSING = ["ucf_cfgchain_8", "ucf_lut4_1", "ucf_rmux8_1"]


def _has_layout(c: str) -> bool:
    return (REPO / "cells" / c / "layout.py").is_file()


VARIANT = os.environ.get("DEMO_TILE", "auto")
if VARIANT == "auto":
    VARIANT = "full" if all(_has_layout(c) for c in V0_MISSING[:2]) else "v0"
if VARIANT == "v0":
    TOPS = ("ucfg_tile_v0", "ucfg_tile_v0_kit")
    CELLS = [c for c in CELLS if c not in V0_MISSING]
    EXTRA_V = [TILE_DIR / "ucfg_v0_parts.v"]
# development only: run the plumbing on another tile (DEMO_TOPS, DEMO_CELLS, DEMO_TILE_DIR)
if os.environ.get("DEMO_TOPS"):
    TOPS = tuple(os.environ["DEMO_TOPS"].split())
    CELLS = os.environ["DEMO_CELLS"].split()
    TILE_DIR = Path(os.environ["DEMO_TILE_DIR"])
CASES = sorted((REPO / "tests" / "cases").glob("*.json"))
# others share the machine: at most 4 cores for ORFS/DRC and as many ngspice at a time (an ngspice
# runs one thread: `set num_threads=1` in its deck and .spiceinit, OMP_NUM_THREADS=1)
NCORES = min(4, os.cpu_count() or 2)
NSPICE = NCORES
TIMINGS = OUT / "timings.json"


def log(msg: str) -> None:
    print(f"[demo] {msg}", flush=True)


def sh(cmd, cwd: Path, logf: Path, env=None, check=True) -> int:
    cwd.mkdir(parents=True, exist_ok=True)
    with open(logf, "w") as fh:
        rc = subprocess.run(cmd, cwd=cwd, env=env or kit.kit_env(), stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    if check and rc:
        tail = "".join(open(logf, errors="replace").readlines()[-30:])
        raise kit.KitError(f"{cmd[0]} failed (exit {rc}), see {logf}\n{tail}")
    return rc


# ==================================================================== views
def cell_lef(c: str) -> Path:
    return paths.VIEWS / "lef" / f"{c}.lef"


def views() -> dict:
    VIEWS.mkdir(parents=True, exist_ok=True)
    missing = [c for c in CELLS if not (cell_lef(c).is_file() and paths.gds(c).is_file())]
    for c in missing:
        if c not in paths.cell_names():
            raise kit.KitError(f"{c} has no cells/{c}/{c}.cdl yet: the tile needs every cell")
        log(f"ucfg build {c}")
        sh([str(REPO / ".venv/bin/ucfg"), "build", c], REPO, VIEWS / f"build_{c}.log")
    # the block's first corner (spec/block.toml) and its Liberty (spec/corners.toml)
    lib = paths.VIEWS / "lib" / f"{kit.corner(spec.spec().block['corners'][0]).liberty}.lib"
    real = lib.is_file() and all(re.search(rf"cell\s*\(\s*\"?{c}\"?\s*\)", lib.read_text())
                                 for c in CELLS)
    if not real:
        lib = VIEWS / "ucfg_cells_standin.lib"
        lib.write_text(standin_liberty())
        log(f"WARNING: views/lib has no complete Liberty yet; using the stand-in {lib}")
    lefs = [str(access_lef(c)) for c in CELLS]
    v = {"lefs": lefs, "gds": [str(paths.gds(c)) for c in CELLS],
         "lib": str(lib), "lib_is_standin": not real,
         "models": str(paths.VIEWS / "verilog" / "ucfg_cells.v")}
    (VIEWS / "views.json").write_text(json.dumps(v, indent=1))
    return v


def _rects(block: str, layer: str) -> list[tuple[float, ...]]:
    m = re.search(rf"LAYER {layer} ;(.*?)(?=LAYER|END|\Z)", block, re.S)
    return [tuple(map(float, r)) for r in
            re.findall(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", m.group(1))] if m else []


def _touch(a, b) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _inside(v, r) -> bool:
    return r[0] <= v[0] and v[2] <= r[2] and r[1] <= v[1] and v[3] <= r[3]


def access_lef(c: str) -> Path:
    """views/lef/CELL.lef with one abstract correction, in a copy under build/demo/views/lef
    (TEMPORARY, reported to the cell owner): a group of touching Metal2 OBS rects that lands on a
    signal pin's Metal1 through a Via1 is that pin's net, so it is listed as pin geometry
    (LAYER Metal2 in the pin's PORT) instead of OBS. No shape is moved, added or removed: the GDS
    is unchanged and DRC/LVS check the layout itself. Without it the router finds no access point
    on ucf_rmux2_1/A0 and ucf_rmux4_1/A3, whose Metal1 access run lies under that Metal2.
    Opt-in (DEMO_PIN_M2=1): with it the block routes, but the router's vias onto the cells' own
    Metal2/Via1 give M2.b/V1.a/M1.b DRC violations, so it is a diagnostic, not a fix."""
    if os.environ.get("DEMO_PIN_M2") != "1":
        return cell_lef(c)
    text = cell_lef(c).read_text()
    obs_m = re.search(r"\n(\s*)OBS\b(.*?)\n\s*END\b", text, re.S)
    if not obs_m:
        return cell_lef(c)
    obs = obs_m.group(2)
    m2, v1 = _rects(obs, "Metal2"), _rects(obs, "Via1")
    # connected groups of Metal2 OBS rects
    group = list(range(len(m2)))

    def find(i):
        while group[i] != i:
            group[i] = group[group[i]]
            i = group[i]
        return i
    for i in range(len(m2)):
        for j in range(i):
            if _touch(m2[i], m2[j]):
                group[find(i)] = find(j)
    moved: dict[str, set[int]] = {}
    for pm in re.finditer(r"PIN\s+(\S+)(.*?)END\s+\1", text, re.S):
        pin = pm.group(1)
        if pin in ("VDD", "VSS"):
            continue
        m1 = _rects(pm.group(2), "Metal1")
        for v in v1:
            if any(_touch(v, r) for r in m1):
                for i, r in enumerate(m2):
                    if _inside(v, r):
                        moved.setdefault(pin, set()).add(find(i))
    owner: dict[int, str] = {}
    for pin, gs in moved.items():
        for g in gs:
            if owner.setdefault(g, pin) != pin:
                raise kit.KitError(f"{c}: Metal2 OBS group on pins {owner[g]} and {pin}")
    if not owner:
        return cell_lef(c)
    fmt = lambda r: f"        RECT {r[0]:g} {r[1]:g} {r[2]:g} {r[3]:g} ;"
    for pin in sorted(set(owner.values())):
        rs = [m2[i] for i in range(len(m2)) if owner.get(find(i)) == pin]
        pm = re.search(rf"(PIN\s+{re.escape(pin)}\b.*?)(\n\s*END\n\s*END\s+{re.escape(pin)})", text, re.S)
        text = text[:pm.end(1)] + "\n      LAYER Metal2 ;\n" + "\n".join(fmt(r) for r in rs) + \
            text[pm.end(1):]
    keep = [i for i in range(len(m2)) if find(i) not in owner]
    obs_m = re.search(r"\n(\s*)OBS\b(.*?)\n\s*END\b", text, re.S)
    obs = obs_m.group(2)
    mm = re.search(r"(LAYER Metal2 ;)(.*?)(?=\n\s*LAYER|\Z)", obs, re.S)
    new_m2 = "\n".join(fmt(m2[i]) for i in keep)
    obs2 = obs[:mm.start()] + ("LAYER Metal2 ;\n" + new_m2 if keep else "") + obs[mm.end():]
    text = text[:obs_m.start(2)] + obs2 + text[obs_m.end(2):]
    out = VIEWS / "lef" / f"{c}.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    log(f"WARNING: {c}: Metal2 OBS listed as pin geometry of {', '.join(sorted(set(owner.values())))} "
        f"in the demo copy {out} (reported to the cell owner)")
    return out


def lef_macro(c: str) -> tuple[float, float, dict[str, str]]:
    text = cell_lef(c).read_text()
    w, h = map(float, re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text).groups())
    pins = dict(re.findall(r"PIN\s+(\S+)\s+DIRECTION\s+(\w+)", text))
    return w, h, pins


# functions for the stand-in Liberty (no timing arcs: it only lets the flow place and route)
_FUNC = {
    "ucf_rbuf_1": {"X": "A"}, "ucf_rbuf_4": {"X": "A"},
    "ucf_rmux2_1": {"X": "(!S&A0)|(S&A1)"},
    "ucf_rmux4_1": {"X": "(!S1&!S0&A0)|(!S1&S0&A1)|(S1&!S0&A2)|(S1&S0&A3)"},
    "ucf_rmux8_1": {"X": "|".join(
        f"({'&'.join(('' if (k >> j) & 1 else '!') + f'S{j}' for j in range(3))}&A{k})"
        for k in range(8))},
    "ucf_lut4_1": {"X": "|".join(
        f"({'&'.join(('' if (k >> j) & 1 else '!') + f'I{j}' for j in range(4))}&C{k})"
        for k in range(16))},
}
_SEQ = {
    "ucf_s2cff_1": ("ff", "D"), "ucf_s2cff_2": ("ff", "D"),
    "ucf_cfgff_1": ("ff", "(SE&SI)|(!SE&D)"), "ucf_cfglat_1": ("latch", "D"),
}


def standin_liberty() -> str:
    out = ["/* STAND-IN written by demo/flow.py until views/lib has every cell: areas and pins",
           "   from views/lef, functions from the cell specs, NO timing or power data. */",
           "library (ucfg_demo_standin) {",
           "  delay_model : table_lookup; time_unit : \"1ns\"; voltage_unit : \"1V\";",
           "  current_unit : \"1uA\"; leakage_power_unit : \"1pW\";",
           "  capacitive_load_unit (1,pf); pulling_resistance_unit : \"1kohm\";",
           "  nom_process : 1; nom_temperature : 25; nom_voltage : 1.2;",
           "  default_input_pin_cap : 0.003; default_max_transition : 2.5;"]
    for c in CELLS:
        w, h, pins = lef_macro(c)
        out.append(f"  cell ({c}) {{ area : {w * h:.4f};")
        out.append("    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }")
        out.append("    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }")
        seq = _SEQ.get(c)
        if seq and seq[0] == "ff":
            out.append(f"    ff (IQ, IQN) {{ clocked_on : \"CLK\"; next_state : \"{seq[1]}\"; }}")
        elif seq:
            out.append(f"    latch (IQ, IQN) {{ enable : \"EN\"; data_in : \"{seq[1]}\"; }}")
        for p, d in pins.items():
            if p in ("VDD", "VSS"):
                continue
            if d == "INPUT":
                clk = " clock : true;" if p == "CLK" else ""
                out.append(f"    pin ({p}) {{ direction : input; capacitance : 0.003;{clk} }}")
            else:
                f = _FUNC.get(c, {}).get(p) or ("IQ" if seq else None)
                fn = f' function : "{f}";' if f else ""
                out.append(f"    pin ({p}) {{ direction : output;{fn} }}")
        out.append("  }")
    out.append("}")
    return "\n".join(out) + "\n"


# ==================================================================== ORFS
def orfs_dir(top: str) -> Path:
    return OUT / "orfs" / top


def orfs_results(top: str) -> Path:
    return orfs_dir(top) / "results" / "ihp-sg13g2" / top / "base"


def orfs_env(top: str, v: dict) -> dict:
    env = dict(os.environ)
    env.update({
        "DEMO_TOP": top, "DEMO_SRC": str(DEMO), "DEMO_TILE_DIR": str(TILE_DIR),
        "DEMO_LEFS": " ".join(v["lefs"]), "DEMO_GDS": " ".join(v["gds"]),
        "DEMO_LIB": v["lib"], "NUM_CORES": str(NCORES), "TMPDIR": "/tmp",
        "WORK_HOME": str(orfs_dir(top)), "PDK": "ihp-sg13g2",
        "DEMO_EXTRA_V": " ".join(str(f) for f in EXTRA_V),
    })
    return env


def orfs(top: str) -> None:
    v = json.loads((VIEWS / "views.json").read_text())
    d = orfs_dir(top)
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    cmd = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={DEMO / 'orfs/config.mk'}"]
    sh(cmd, d, d / "flow.log", env=orfs_env(top, v))
    r = orfs_results(top)
    shutil.copy(r / "6_final.gds", OUT / f"{top}_nofill.gds")
    shutil.copy(r / "6_final.v", OUT / f"{top}.v")
    log(f"{top}: {OUT / (top + '_nofill.gds')}")


# Metal1..5 fill-to-fill distance given to the kit's Metal filler macro (its option; rule MnFil.b
# is 0.42 um): the tile's core is dense and its metal-free margin must carry the global density
METAL_FILL_DIST = float(os.environ.get("DEMO_METAL_FILL_DIST", "1.0"))
# denser Activ/GatPoly fill pattern (see fill()); DEMO_DENSE_ACT_FILL=0 gives the kit's pattern
DENSE_ACT_FILL = os.environ.get("DEMO_DENSE_ACT_FILL", "1") == "1"


def filler_macro(area: str) -> str:
    """Text of the kit's sg13g2_filler_AREA.lym as the block fill runs it: the fill region is the
    block's extent (the kit's macros fill inside a seal ring, EdgeSeal.holes, which a block has
    not), the Metal distances are set through the macro's own option, and the Activ/GatPoly
    pattern is the denser in-phase one below (DEMO_DENSE_ACT_FILL=0: the kit's)."""
    mdir = kit.pdk_root() / "libs.tech/klayout/tech/macros"
    text = (mdir / f"sg13g2_filler_{area}.lym").read_text()
    if "EdgeSeal.holes" not in text:
        raise kit.KitError(f"kit filler macro {area} no longer fills EdgeSeal.holes")
    text = re.sub(r'(EdgeSeal = source\.input\("39/0"\))', r"\1\n\tBLOCK_EXTENT = extent", text, 1)
    text = text.replace("EdgeSeal.holes", "BLOCK_EXTENT")
    if area == "ActGatP" and DENSE_ACT_FILL:
        # Activ fill rows 4.4 um apart instead of 5 (the kit's 3.4 um squares on its 5 um
        # column pitch: 52.5 % of an empty area instead of 46 %), the GatPoly fill rows 2.2 um
        # apart instead of 2.5 (GFil.c: 0.8 um), both patterns in phase as the kit's are: every
        # GatPoly fill row either lies inside an Activ fill square or spans a 1.0 um gap between
        # two with both Activ edges 0.2 um inside it (GFil.j: >= 0.18), the 0.8 um end caps in
        # x are the kit's. Columns stay staggered, by 2.2 um (one GatPoly row) instead of 2.5.
        for a, b in [("spacing_v = length + 1.6", "spacing_v = length + 1.0"),
                     ("offset_v = 2.5", "offset_v = 2.2"),
                     ("gp_spacing_v = gp_length + 1.1", "gp_spacing_v = gp_length + 0.8")]:
            if text.count(a) != 1:
                raise kit.KitError(f"kit ActGatP filler macro: '{a}' not found once")
            text = text.replace(a, b)
    if area == "Metal":
        # the macro's own option (its dialog's "Mn Distance", which it floors at the 0.42 um
        # MnFil.b rule): fill-to-fill distance, kit defaults 1.5 (M1, M2) and 2.0 (M3..M5)
        n = 0
        for k in range(1, 6):
            text, c = re.subn(rf"('distance_m{k}' => )[\d.]+", rf"\g<1>{METAL_FILL_DIST}", text)
            n += c
        if n != 5:
            raise kit.KitError("kit Metal filler macro: distance_m1..5 defaults not found")
    return text


def fill(top: str) -> None:
    """The kit's filler macros (Activ/GatPoly, Metal1-5, TopMetal1-2, see filler_macro) on the
    routed GDS: the flow's metal fill alone leaves the block under the kit's global density
    minimums."""
    d = OUT / "fill"
    d.mkdir(parents=True, exist_ok=True)
    macros = []
    for area in ("ActGatP", "Metal", "TopMetal"):
        m = d / f"block_filler_{area}.lym"
        m.write_text(filler_macro(area))
        macros.append(m)
    src, dst = OUT / f"{top}_nofill.gds", OUT / f"{top}.gds"
    drv = d / "run_fill.py"
    drv.write_text(
        "import pya\n"
        f"for m in {[str(m) for m in macros]!r}:\n"
        "    pya.Macro(m).run()\n"
        "pya.CellView.active().layout().write(output_file)\n")
    dst.unlink(missing_ok=True)
    env = kit.kit_env()
    env["KLAYOUT_PATH"] = str(kit.pdk_root() / "libs.tech/klayout")
    sh([kit.tool("klayout"), "-n", "sg13g2", "-zz", "-r", str(drv),
        "-rd", f"output_file={dst}", str(src)], d, d / f"{top}.log", env=env)
    if not dst.is_file():
        raise kit.KitError(f"block fill wrote no {dst}, see {d / (top + '.log')}")
    log(f"{top}: filled {dst}")


# ==================================================================== DRC
def drc(top: str) -> dict:
    from ucfg.drc import parse_lyrdb
    d = OUT / "drc" / top
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    gds = OUT / f"{top}.gds"
    # every rule, density included (the flow inserts metal fill); extra rules on
    cmd = [kit.kit_python(), str(kit.drc_script()), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={d}", f"--mp={NCORES}"]
    rc = sh(cmd, d, d / "run_drc.out", check=False)
    dbs = sorted(d.glob("*.lyrdb"))
    if not dbs:
        raise kit.KitError(f"DRC of {top} wrote no .lyrdb (exit {rc}), see {d / 'run_drc.out'}")
    counts = parse_lyrdb(dbs)
    res = {"top": top, "rc": rc, "violations": counts, "clean": rc == 0 and not counts,
           "cmd": " ".join(cmd)}
    (d / "result.json").write_text(json.dumps(res, indent=1))
    log(f"DRC {top}: {'clean' if res['clean'] else counts}")
    return res


# ==================================================================== LVS
def subckt_ports(files: list[Path]) -> dict[str, list[str]]:
    ports: dict[str, list[str]] = {}
    for f in files:
        text = re.sub(r"\n\+", " ", f.read_text(errors="replace"))
        for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)", text, re.I | re.M):
            ports[m.group(1)] = [p for p in m.group(2).split() if "=" not in p]
    return ports


def parse_netlist(v: Path) -> tuple[str, list[str], list[tuple[str, str, dict[str, str]]], list]:
    """Flat structural Verilog (the flow's 6_final.v) -> (top, ports, instances, assigns)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", v.read_text(), flags=re.S)
    m = re.search(r"module\s+(\w+)\s*\((.*?)\);(.*?)endmodule", text, re.S)
    top, body = m.group(1), m.group(3)
    ports = []
    for kind, rng, names in re.findall(r"\b(input|output|inout)\b\s*(\[\d+:\d+\])?\s*([^;]+);", body):
        for n in names.split(","):
            n = n.strip()
            if rng:
                hi, lo = map(int, rng[1:-1].split(":"))
                ports += [f"{n}[{i}]" for i in range(lo, hi + 1)]
            else:
                ports.append(n)
    insts = []
    for cell, name, conns in re.findall(r"\b(\w+)\s+(\\?\S+)\s*\(\s*(\.[^;]*?)\)\s*;", body):
        if cell in ("module", "input", "output", "wire", "inout", "assign"):
            continue
        pins = {p: n.strip() for p, n in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns)}
        insts.append((cell, name, pins))
    assigns = re.findall(r"assign\s+(\S+)\s*=\s*(\S+)\s*;", body)
    return top, ports, insts, assigns


def net(n: str) -> str:
    n = n.strip().lstrip("\\").strip()
    return n.replace(" ", "")


def write_cdl(top: str) -> Path:
    """CDL of the routed netlist: the kit's sg13g2_stdcell.cdl and our hand CDLs are included."""
    kit_cdl = kit.pdk_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    ours = [paths.cdl(c) for c in CELLS]
    ports = subckt_ports([kit_cdl, *ours])
    t, tports, insts, assigns = parse_netlist(OUT / f"{top}.v")
    alias = {}
    for a, b in assigns:
        alias[net(a)] = net(b)
    lines = [f"* {top}: written by demo/flow.py from build/demo/{top}.v", ""]
    lines.append(f".SUBCKT {top} {' '.join(tports)} VDD VSS")
    for cell, name, pins in insts:
        if cell not in ports:
            raise kit.KitError(f"{top}: cell {cell} has no subcircuit in the kit CDL or ours")
        conn = []
        for p in ports[cell]:
            if p in ("VDD", "VSS"):
                conn.append(p)
            elif p in pins and pins[p]:
                conn.append(net(pins[p]))
            else:
                conn.append(f"nc_{net(name)}_{p}")
        lines.append(f"X{net(name)} {' '.join(conn)} {cell}")
    lines.append(".ENDS")
    out = OUT / "lvs" / f"{top}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    body = "\n".join(lines) + "\n"
    if assigns:
        raise kit.KitError(f"{top}.v has assign statements {assigns[:3]}: not handled")
    incl = kit_cdl.read_text() + "\n" + "\n".join(merged_subckts(ours)) + "\n"
    out.write_text(incl + "\n" + body)
    return out


_SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", re.I | re.M | re.S)


def merged_subckts(files: list[Path]) -> list[str]:
    """Every subcircuit of our CDLs once: cells may share a helper subcircuit (ucf_rmux4_1 and
    ucf_lut4_1 both define ucf_tg2), and LVS refuses a second definition. Two different bodies
    under one name are an error, not a choice."""
    seen: dict[str, tuple[str, list]] = {}
    for f in files:
        for m in _SUBCKT.finditer(f.read_text()):
            name, text = m.group(1).lower(), m.group(0)
            body = [ln.split() for ln in text.splitlines() if ln.strip() and not ln.startswith("*")]
            if name in seen and seen[name][1] != body:
                raise kit.KitError(f"subcircuit {m.group(1)} is defined differently in two cell CDLs ({f.name})")
            seen.setdefault(name, (text, body))
    return [t for t, _ in seen.values()]


def lvs(top: str) -> dict:
    from ucfg import lvs as ulvs
    cdl = write_cdl(top)
    d = OUT / "lvs" / top
    r = ulvs.run(OUT / f"{top}.gds", cdl, top, run_dir=d)
    res = {"top": top, "match": r.match, "reason": r.reason, "log": str(r.log),
           "cmd": f"{kit.kit_python()} {kit.lvs_script()} --layout={OUT / (top + '.gds')} "
                  f"--netlist={cdl} --topcell={top} --run_mode=deep --run_dir={d}"}
    (d / "result.json").write_text(json.dumps(res, indent=1))
    log(f"LVS {top}: {'match' if r.match else 'MISMATCH ' + r.reason}")
    return res


# ==================================================================== Icarus on the routed netlist
def icarus_routed() -> dict:
    kv = kit.pdk_root() / "libs.ref/sg13g2_stdcell/verilog"
    models = [paths.VIEWS / "verilog" / "ucfg_cells.v", kv / "sg13g2_udp.v", kv / "sg13g2_stdcell.v"]
    res = {}
    for top in TOPS:
        for c in CASES:
            s = tb.Schedule(bs.TileConfig.load(c))
            n, e, lg = tb.run_icarus(s, [*models, OUT / f"{top}.v"], OUT / "icarus", top=top,
                                     defines=("FUNCTIONAL",))
            res[f"{top}/{c.stem}"] = {"checks": n, "errors": e}
            log(f"Icarus routed {top} {c.stem}: {n} checks, {e} errors")
    (OUT / "icarus" / "result.json").write_text(json.dumps(res, indent=1))
    return res


# ==================================================================== PEX
def pex(top: str) -> Path:
    from ucfg import pex as upex
    # the routed block before fill: the fill shapes are floating (no net), and a first
    # run measured ngspice at about 5 s per simulated ns with them extracted as nodes
    p = upex.run(OUT / f"{top}_nofill.gds", top, out=OUT / "pex" / f"{top}.pex.spice",
                 work=OUT / "pex" / f"work_{top}")
    log(f"PEX {top}: {p}")
    return p


# ==================================================================== ngspice
def _ports(top: str) -> list[str]:
    text = (OUT / "pex" / f"{top}.pex.spice").read_text()
    m = re.search(rf"^\.subckt\s+{top}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
    return m.group(1).replace("\n+", " ").split()


def _spice_node(port: str) -> str:
    return port


def deck(top: str, srcs: dict[str, str], tstop: float, meas: list[str], name: str,
         drv_buf: bool = True) -> Path:
    """ngspice deck around the extracted tile. Inputs are driven by a two-inverter bench driver on
    its own supply (VCLKDRV for CCLK, VDRV for the rest), so pin energy is counted in the driver
    rather than hidden by an ideal source."""
    d = OUT / "spice"
    d.mkdir(parents=True, exist_ok=True)
    ports = _ports(top)
    corner = kit.corner("tt")
    lines = [f"* {name}: {top} extracted (Magic), tt 1.2 V 25 C",
             f".lib cornerMOSlv.lib {corner.lib}",
             # bench input driver (two inverters, about sg13g2_buf_1's sizes); the extracted
             # tile already defines the kit cells it uses, so the kit netlist is not included
             ".subckt benchdrv A X VP VN",
             "Xp1 Y A VP VP sg13_lv_pmos w=1.12u l=0.13u", "Xn1 Y A VN VN sg13_lv_nmos w=0.74u l=0.13u",
             "Xp2 X Y VP VP sg13_lv_pmos w=1.12u l=0.13u", "Xn2 X Y VN VN sg13_lv_nmos w=0.74u l=0.13u",
             ".ends",
             f".include {OUT / 'pex' / (top + '.pex.spice')}",
             f".temp {corner.temp}",
             f"VDD VDD 0 {corner.vdd}", "VSS VSS 0 0", f"VDRV VDRV 0 {corner.vdd}",
             f"VCLKDRV VCLKDRV 0 {corner.vdd}"]
    conn = []
    for p in ports:
        key = p
        m = re.match(r"IN\[(\d+)\]$", p) or re.match(r"IN_(\d+)_?$", p)
        if m:
            key = f"IN[{m.group(1)}]"
        if p in ("VDD", "VSS"):
            conn.append(p)
        elif key in srcs:
            n = re.sub(r"\W", "_", key)
            drv_sup = "VCLKDRV" if key == "CCLK" else "VDRV"
            lines.append(f"Vs_{n} s_{n} 0 {srcs[key]}")
            lines.append(f"Xd_{n} s_{n} {p} {drv_sup} VSS benchdrv")
            conn.append(p)
        else:
            conn.append(p)          # outputs: loaded below
            lines.append(f"Cl_{re.sub(r'[^A-Za-z0-9]', '_', p)} {p} 0 5f")
    lines.append(f"Xdut {' '.join(conn)} {top}")
    # KLU sparse solver and a 250 ps maximum step (ngspice's default maximum is the 20 ps print
    # step): the tile is quiet between clock edges; the PWL corners are breakpoints. Measured on
    # the v0 tile (1350 transistors, 15k capacitors): 2.4x faster with KLU, then about 1.5 s of
    # wall time per simulated ns instead of 12
    lines += [".option method=gear reltol=1e-3 rshunt=1e12 klu", ".control", sim.ONE_THREAD,
              f"tran 20p {tstop}n 0 250p", *meas, "quit", ".endc", ".end"]
    f = d / f"{name}.sp"
    f.write_text("\n".join(lines) + "\n")
    return f


def run_ngspice(f: Path) -> str:
    """ngspice -b on one deck, one thread (the kit's .spiceinit with num_threads=1 beside it)."""
    d = f.parent
    sim.write_spiceinit(d)
    lg = f.with_suffix(".log")
    sh(["ngspice", "-b", f.name], d, lg, env=sim.one_thread_env(), check=False)
    return lg.read_text(errors="replace")


# ngspice bitstream bench: the whole 26-bit shift, the CLOAD pulse, CSO, then SPICE_NVEC input
# vectors (the Icarus bench's first 16 of 24: every value of the four routed inputs, i.e. the
# whole LUT truth table; ucfg.bitstream.vectors never gives fewer) at a SPICE_PERIOD ns clock.
SPICE_PERIOD = float(os.environ.get("DEMO_SPICE_PERIOD", "5"))
SPICE_NVEC = int(os.environ.get("DEMO_SPICE_NVEC", "16"))


def spice_case(case: Path) -> dict:
    cfg = bs.TileConfig.load(case)
    s = tb.Schedule(cfg, period=SPICE_PERIOD, nvec=max(16, SPICE_NVEC))
    srcs = tb.spice_sources(s)
    meas = []
    top = TOPS[0]
    for k, (t, sig, exp) in enumerate(s.samples()):
        meas.append(f"meas tran m{k}_{sig} FIND v({sig}) AT={t}n")
    f = deck(top, srcs, s.t_end, meas, f"bits_{cfg.name}")
    t0 = time.monotonic()
    text = run_ngspice(f)
    wall = round(time.monotonic() - t0, 1)
    got = dict(re.findall(r"^m(\d+)_\w+\s*=\s*([-\d.eE+]+)", text, re.M))
    errors, checks = [], 0
    for k, (t, sig, exp) in enumerate(s.samples()):
        v = got.get(str(k))
        checks += 1
        if v is None:
            errors.append(f"{sig}@{t}ns: no measurement")
            continue
        bit = 1 if float(v) > 0.9 else 0 if float(v) < 0.3 else None
        if bit != exp:
            errors.append(f"{sig}@{t:.1f}ns = {float(v):.3f} V, expected {exp}")
    res = {"case": cfg.name, "top": top, "checks": checks, "errors": errors, "deck": str(f),
           "t_sim_ns": s.t_end, "period_ns": SPICE_PERIOD, "nvec": SPICE_NVEC, "wall_s": wall}
    log(f"ngspice {top} {cfg.name}: {checks} checks, {len(errors)} errors "
        f"({s.t_end:.0f} ns simulated in {wall} s)")
    return res


def spice() -> dict:
    # one ngspice (one thread) per core of the demo's share
    with ThreadPoolExecutor(NSPICE) as ex:
        res = list(ex.map(spice_case, CASES))
    (OUT / "spice" / "bits_result.json").write_text(json.dumps(res, indent=1))
    return {r["case"]: r for r in res}


# ==================================================================== energy
E_CYCLES = 10
E_PERIOD = 10.0   # ns, 100 MHz configuration clock


def energy_run(top: str, clocked: bool) -> dict:
    """Chain holding (CSE = 0), every other input static at 0 except the clock."""
    T = E_PERIOD
    t0 = 2 * T                       # settle, then measure E_CYCLES full cycles
    tstop = t0 + E_CYCLES * T
    edges = []
    if clocked:
        for k in range(int(tstop / T) + 1):
            edges += [(k * T + T / 4, 1), (k * T + 3 * T / 4, 0)]
    srcs = {k: "DC 0" for k in ["CSE", "CSI", "CLOAD", "UCLK"] + [f"IN[{i}]" for i in range(8)]}
    srcs["CCLK"] = tb._wave(edges, 1.2, 0.1) if edges else "DC 0"
    vdd = kit.corner("tt").vdd
    meas = [f"let p_vdd = -{vdd} * i(VDD)", f"let p_clk = -{vdd} * i(VCLKDRV)",
            f"meas tran e_vdd INTEG p_vdd FROM={t0}n TO={tstop}n",
            f"meas tran e_clk INTEG p_clk FROM={t0}n TO={tstop}n"]
    name = f"energy_{top}_{'clk' if clocked else 'static'}"
    f = deck(top, srcs, tstop, meas, name)
    text = run_ngspice(f)
    vals = dict(re.findall(r"^(e_\w+)\s*=\s*([-\d.eE+]+)", text, re.M))
    if set(vals) != {"e_vdd", "e_clk"}:
        raise kit.KitError(f"energy bench {name} (tt): missing measurement, see {f.with_suffix('.log')}")
    return {k: float(v) for k, v in vals.items()}


def energy() -> dict:
    jobs = [(t, c) for t in TOPS for c in (True, False)]
    with ThreadPoolExecutor(NSPICE) as ex:
        out = list(ex.map(lambda j: energy_run(*j), jobs))
    r = {}
    for (t, c), v in zip(jobs, out):
        r.setdefault(t, {})["clk" if c else "static"] = v
    res = {}
    for t in TOPS:
        clk, st = r[t]["clk"], r[t]["static"]
        tile = (clk["e_vdd"] - st["e_vdd"]) / E_CYCLES
        drv = (clk["e_clk"] - st["e_clk"]) / E_CYCLES
        res[t] = {"raw": r[t], "tile_per_cycle_J": tile, "clkpin_per_cycle_J": drv,
                  "total_per_cycle_J": tile + drv, "per_bit_per_cycle_J": (tile + drv) / bs.N_BITS,
                  "static_power_W": st["e_vdd"] / (E_CYCLES * E_PERIOD * 1e-9)}
        log(f"energy {t}: {res[t]['per_bit_per_cycle_J'] * 1e15:.2f} fJ per bit per cycle")
    (OUT / "spice" / "energy_result.json").write_text(json.dumps(res, indent=1))
    return res


# ==================================================================== publish
def publish() -> list[Path]:
    """build/demo/ucfg_tile.gds (top cell ucfg_tile) and build/demo/ucfg_tile.v (and _kit): the
    signed-off blocks. For the v0 tile these are copies of ucfg_tile_v0*.gds / .v with the top cell
    and module renamed; nothing else changes (the renamed GDS's only difference is the name)."""
    import klayout.db as kdb
    out = []
    for top, name in zip(TOPS, ("ucfg_tile", "ucfg_tile_kit")):
        if top == name:
            out += [OUT / f"{top}.gds", OUT / f"{top}.v"]
            continue
        ly = kdb.Layout()
        ly.read(str(OUT / f"{top}.gds"))
        if ly.cell(name) is not None:
            raise kit.KitError(f"{top}.gds already has a cell {name}")
        ly.cell(top).name = name
        ly.write(str(OUT / f"{name}.gds"))
        v = (OUT / f"{top}.v").read_text()
        v, n = re.subn(rf"\bmodule\s+{top}\b", f"module {name}", v)
        if n != 1:
            raise kit.KitError(f"{top}.v: module {top} not found once")
        (OUT / f"{name}.v").write_text(v)
        out += [OUT / f"{name}.gds", OUT / f"{name}.v"]
        log(f"{top} -> {OUT / (name + '.gds')} (top cell {name}), {OUT / (name + '.v')}")
    return out


# ==================================================================== main
STEPS = ["views", "orfs", "fill", "drc", "lvs", "icarus", "pex", "spice", "energy", "report",
         "publish"]


def run_step(step: str):
    if step == "views":
        return views()
    if step == "orfs":
        return [orfs(t) for t in TOPS]
    if step == "fill":
        return [fill(t) for t in TOPS]
    if step == "drc":
        return [drc(t) for t in TOPS]
    if step == "lvs":
        return [lvs(t) for t in TOPS]
    if step == "icarus":
        return icarus_routed()
    if step == "pex":
        return [pex(t) for t in TOPS]
    if step == "spice":
        return spice()
    if step == "energy":
        return energy()
    if step == "publish":
        return publish()
    if step == "report":
        from demo_report import write
        return write(OUT, REPO / "reports" / "demo.md")
    raise kit.KitError(f"unknown step {step} (known: {', '.join(STEPS)})")


def main(argv: list[str]) -> int:
    steps = argv or STEPS
    for s in steps:
        if s not in STEPS:
            print(f"demo: unknown step {s} (known: {', '.join(STEPS)})", file=sys.stderr)
            return 2
    OUT.mkdir(parents=True, exist_ok=True)
    times = json.loads(TIMINGS.read_text()) if TIMINGS.is_file() else {}
    sys.path.insert(0, str(DEMO))
    failed = []
    for s in steps:
        t = time.monotonic()
        try:
            res = run_step(s)
        except kit.KitError as e:
            print(f"demo: {s}: error: {e}", file=sys.stderr)
            return 2
        times[s] = round(time.monotonic() - t, 1)
        TIMINGS.write_text(json.dumps(times, indent=1))
        log(f"step {s}: {times[s]} s")
        failed += [f"{s}: {x}" for x in _failures(res)]
    if failed:
        print("demo: checks failed: " + "; ".join(failed), file=sys.stderr)
        return 1
    return 0


def _failures(res, where="") -> list[str]:
    """What a step's results say failed (DRC not clean, LVS mismatch, bitstream errors): the report is
    written either way, the exit code says whether the block is good."""
    out = []
    if isinstance(res, dict):
        tag = res.get("top", "") + (f" {res['case']}" if "case" in res else "") or where
        if res.get("clean") is False:
            out.append(f"{tag} DRC {res.get('violations')}")
        if res.get("match") is False:
            out.append(f"{tag} LVS {res.get('reason')}")
        e = res.get("errors")
        if e:
            out.append(f"{tag or where} {len(e) if isinstance(e, list) else e} bitstream errors")
        for k, v in res.items():
            if isinstance(v, (dict, list)) and k not in ("errors", "violations"):
                out += _failures(v, str(k))
    elif isinstance(res, list):
        for v in res:
            out += _failures(v, where)
    return out


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
