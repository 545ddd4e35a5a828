"""One-page datasheet per cell: build/CELL/CELL_datasheet.pdf and views/datasheet/CELL.md.

What it shows, and where each number comes from:
* layout picture: the signed-off GDS drawn by klayout.lay.LayoutView with the kit's sg13g2.lyp;
* pins and function: ucfg.verilog.CELLS (the same table the Verilog models come from);
* area: the GDS prBoundary;
* timing, energy, leakage at tt/ss/ff: the committed Liberty files views/lib/*.lib (written by
  the characterizer), at one table point (smallest input slew, second load index); a corner
  without a Liberty file is shown as 'not characterized';
* kit neighbour: its area from the kit LEF and its numbers from the kit Liberty at the same point;
* waveform: one ngspice run at tt on the extracted netlist (clock-to-Q for state-holding cells,
  input to output for the others), plotted with matplotlib.
"""
from __future__ import annotations

import hashlib
import os
import re
from pathlib import Path

from . import kit, paths, spec, verilog
from .kit import KitError
from .util import write_atomic

# the first release's corners (spec/corners.toml): a datasheet column each
CORNERS = tuple(c.name for c in spec.corners("release"))

# kit neighbour and how many of it the cell stands for (the chain is 8 flops)
NEIGHBOUR = {
    "ucf_s2cff_1": ("sg13g2_dfrbp_1", 1), "ucf_s2cff_2": ("sg13g2_dfrbp_2", 1),
    "ucf_cfgff_1": ("sg13g2_sdfbbp_1", 1), "ucf_cfglat_1": ("sg13g2_dlhq_1", 1),
    "ucf_cfgchain_8": ("sg13g2_dfrbp_1", 8), "ucf_rbuf_1": ("sg13g2_buf_1", 1),
    "ucf_rbuf_4": ("sg13g2_buf_4", 1), "ucf_rmux2_1": ("sg13g2_mux2_1", 1),
    "ucf_rmux4_1": ("sg13g2_mux4_1", 1), "ucf_rmux8_1": ("sg13g2_mux4_1", 2),
    "ucf_lut4_1": ("sg13g2_mux4_1", 5),
}


# ---------------------------------------------------------------- Liberty reading
def lib_path(corner: str, ours: bool = True) -> Path:
    if ours:
        return paths.VIEWS / "lib" / f"{kit.corner(corner).liberty}.lib"
    return kit.stdcell_lib(corner)


def _block(text: str, start: int) -> str:
    """Text of the {...} group whose '{' is at or after start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j]
    raise KitError("unbalanced braces in Liberty")


def _groups(text: str, kind: str):
    """(name, body) for each top-level `kind (name) { ... }` in text."""
    out, pos = [], 0
    pat = re.compile(rf"\b{kind}\s*\(\s*\"?([^)\"]*)\"?\s*\)\s*\{{")
    while True:
        m = pat.search(text, pos)
        if not m:
            return out
        body = _block(text, m.end() - 1)
        out.append((m.group(1).strip(), body))
        pos = m.end() - 1 + len(body) + 2


def _table(body: str, name: str, i: int = 0, j: int = 1):
    for _, t in _groups(body, name):
        vals = re.search(r"values\s*\((.*?)\)\s*;", t, re.S)
        if not vals:
            continue
        rows = [[float(x) for x in r.split(",")] for r in re.findall(r"\"([^\"]*)\"", vals.group(1))]
        if not rows:
            continue
        r = rows[min(i, len(rows) - 1)]
        return r[min(j, len(r) - 1)]
    return None


def liberty_cell(path: Path, cell: str) -> dict | None:
    """{'area', 'leakage', 'pins': {pin: {'dir','cap'}}, 'arcs': [...], 'power': {...}} or None."""
    if not path.is_file():
        return None
    text = path.read_text()
    m = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text)
    if not m:
        return None
    body = _block(text, m.end() - 1)
    num = lambda key, b: (float(x.group(1)) if (x := re.search(rf"\b{key}\s*:\s*([-+0-9.eE]+)", b)) else None)
    # leakage in nW whatever the file's unit (the kit's is 1pW)
    u = re.search(r"leakage_power_unit\s*:\s*\"?1\s*(\w)W", text)
    scale = {"p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6}.get(u.group(1) if u else "n", 1.0)
    leak = num("cell_leakage_power", body)
    out = {"area": num("area", body), "leakage": None if leak is None else leak * scale, "pins": {},
           "arcs": [], "power": {}}
    for pin, pb in _groups(body, "pin"):
        d = re.search(r"direction\s*:\s*\"?(\w+)", pb)
        out["pins"][pin] = {"dir": d.group(1) if d else "?", "cap": num("capacitance", pb)}
        for _, tb in _groups(pb, "timing"):
            rel = re.search(r"related_pin\s*:\s*\"?(\w+)", tb)
            typ = re.search(r"timing_type\s*:\s*\"?(\w+)", tb)
            arc = {"from": rel.group(1) if rel else "?", "to": pin,
                   "type": typ.group(1) if typ else "combinational"}
            if arc["type"] in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
                arc["rise"], arc["fall"] = _table(tb, "rise_constraint", 0, 0), _table(tb, "fall_constraint", 0, 0)
            elif arc["type"] == "min_pulse_width":
                arc["rise"], arc["fall"] = _table(tb, "rise_constraint", 0, 0), _table(tb, "fall_constraint", 0, 0)
            else:
                arc["rise"], arc["fall"] = _table(tb, "cell_rise"), _table(tb, "cell_fall")
            out["arcs"].append(arc)
        for _, ib in _groups(pb, "internal_power"):
            rel = re.search(r"related_pin\s*:\s*\"?(\w+)", ib)
            key = f"{rel.group(1)}->{pin}" if rel else pin
            out["power"][key] = (_table(ib, "rise_power"), _table(ib, "fall_power"))
    return out


def _fmt(v, scale=1.0, nd=1):
    return "-" if v is None else f"{v * scale:.{nd}f}"


def tables(cell: str) -> dict:
    """Rows for the datasheet tables, one dict per corner: None where that Liberty is missing."""
    libs = {c: liberty_cell(lib_path(c), cell) for c in CORNERS}
    nb, n = NEIGHBOUR.get(cell, (None, 1))
    kitlib = {c: liberty_cell(lib_path(c, ours=False), nb) if nb else None for c in CORNERS}
    return {"ours": libs, "kit": kitlib, "neighbour": nb, "n": n}


# ---------------------------------------------------------------- area
def area(cell: str) -> tuple[float, float]:
    from .report import boundary
    return boundary(paths.gds(cell), cell)


def kit_area(cell: str) -> tuple[float, float] | None:
    lef = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef"
    if not lef.is_file():
        return None
    m = re.search(rf"^MACRO {re.escape(cell)}\n.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.M | re.S)
    return (float(m.group(1)), float(m.group(2))) if m else None


# ---------------------------------------------------------------- markdown
def markdown(cell: str) -> str:
    m = verilog.model(cell)
    w, h = area(cell)
    t = tables(cell)
    L = [f"# {cell}", "", f"**Function:** {m.function}", "",
         f"**Size:** {w:.2f} x {h:.2f} um = {w * h:.2f} um^2 ({round(w / kit.SITE_W)} sites)", "",
         "## Pins", "", "| pin | direction | description |", "|---|---|---|"]
    for p in verilog.port_order(m):
        L.append(f"| {p} | {'input' if p in m.inputs else 'output'} | {m.pins.get(p, '')} |")
    L += ["| VDD, VSS | supply | 1.2 V nominal |", ""]
    L += ["## Timing (Liberty, smallest input slew, second load index)", ""]
    have = [c for c in CORNERS if t["ours"][c]]
    if not have:
        L += [f"Not characterized yet: no {', '.join(lib_path(c).name for c in CORNERS)} in views/lib "
              "(`make lib`).", ""]
    else:
        L += ["| arc | type | " + " | ".join(f"{c} rise ps | {c} fall ps" for c in have) + " |",
              "|---|---|" + "---|---|" * len(have)]
        keys = []
        for c in have:
            for a in t["ours"][c]["arcs"]:
                k = (a["from"], a["to"], a["type"])
                if k not in keys:
                    keys.append(k)
        for k in keys:
            row = [f"{k[0]} -> {k[1]}", k[2]]
            for c in have:
                a = next((a for a in t["ours"][c]["arcs"] if (a["from"], a["to"], a["type"]) == k), {})
                row += [_fmt(a.get("rise"), 1e3), _fmt(a.get("fall"), 1e3)]
            L.append("| " + " | ".join(row) + " |")
        L += ["", "## Energy and leakage (Liberty)", "",
              "| item | " + " | ".join(have) + " |", "|---|" + "---|" * len(have)]
        pkeys = []
        for c in have:
            pkeys += [k for k in t["ours"][c]["power"] if k not in pkeys]
        for k in pkeys:
            L.append(f"| internal energy {k} rise/fall fJ | " + " | ".join(
                "/".join(_fmt(v, 1e3, 2) for v in t["ours"][c]["power"].get(k, (None, None))) for c in have) + " |")
        L.append("| leakage nW | " + " | ".join(_fmt(t["ours"][c]["leakage"], 1, 3) for c in have) + " |")
        L.append("")
    nb, n = t["neighbour"], t["n"]
    if nb:
        ka = kit_area(nb)
        L += [f"## Against the kit neighbour {nb}" + (f" (x{n})" if n > 1 else ""), "",
              "| item | ours | kit | ours/kit |", "|---|---|---|---|"]
        if ka:
            kw = ka[0] * ka[1] * n
            L.append(f"| area um^2 | {w * h:.2f} | {kw:.2f} | {w * h / kw:.2f} |")
        for c in CORNERS:
            o, k = t["ours"][c], t["kit"][c]
            if not (o and k):
                continue
            ko = {a["type"]: a for a in k["arcs"] if a["type"] in ("rising_edge", "combinational")}
            for a in o["arcs"]:
                kk = ko.get(a["type"])
                if a["type"] in ("rising_edge", "combinational") and kk and a["rise"] and kk["rise"]:
                    L.append(f"| {c} {a['from']}->{a['to']} rise ps | {a['rise'] * 1e3:.1f} | "
                             f"{kk['rise'] * 1e3:.1f} | {a['rise'] / kk['rise']:.2f} |")
                    break
            if o["leakage"] is not None and k["leakage"]:
                L.append(f"| {c} leakage nW | {o['leakage']:.3f} | {k['leakage'] * n:.3f} | "
                         f"{o['leakage'] / (k['leakage'] * n):.2f} |")
        L.append("")
    L += ["The PDF (`ucfg datasheet " + cell + "`, build/" + cell + "/" + cell +
          "_datasheet.pdf) adds the layout and a waveform from the extracted netlist at tt.", ""]
    return "\n".join(L)


# ---------------------------------------------------------------- pictures
def layout_png(cell: str, out: Path) -> Path:
    import klayout.db as db
    import klayout.lay as lay
    v = lay.LayoutView()
    v.load_layout(str(paths.gds(cell)), True)
    v.load_layer_props(str(kit.pdk_root() / "libs.tech/klayout/tech/sg13g2.lyp"))
    v.max_hier()
    v.zoom_fit()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    w, h = area(cell)
    px = 1400
    v.save_image_with_options(str(out), px, max(200, int(px * (h + 0.8) / (w + 0.8))), 0, 0, 0,
                              db.DBox(), False)
    return out


def waveform(cell: str, workdir: Path) -> dict:
    """{'t': [...], 'in': (name, [...]), 'out': (name, [...]), 'clk': (name, [...]) or None} at tt,
    from the signed-off extraction build/CELL/CELL.pex.spice."""
    from . import modelcheck, sim
    m = verilog.model(cell)
    net = sim.dut_netlist(cell, "pex")
    steps = modelcheck.stimulus(cell)[:8]
    deck = modelcheck.spice_deck(cell, steps, net, "tt")
    ck = modelcheck.clock_pin(m)
    vin = ck or m.inputs[0]
    dat = "D" if "D" in m.inputs else ("SI" if "SI" in m.inputs else m.inputs[0])
    out = m.outputs[-1] if m.kind == "chain" else m.outputs[0]
    out = "Q0" if m.kind == "chain" else out
    sig = [vin.lower(), dat.lower(), out.lower()]
    ctl = (".control\nrun\nset wr_singlescale\nwrdata wave.txt "
           + " ".join(f"v(n_{s})" for s in sig) + "\n.endc\n")
    deck = deck.replace("\n.end\n", "\n" + ctl + ".end\n")
    sim.run_deck(deck, workdir, "datasheet-wave", "tt")
    rows = [[float(x) for x in ln.split()] for ln in (workdir / "wave.txt").read_text().splitlines()
            if ln.strip() and not ln.lstrip().startswith(("t", "T", "#"))]
    t = [r[0] for r in rows]
    return {"t": t, "clk": (vin, [r[1] for r in rows]), "in": (dat, [r[2] for r in rows]),
            "out": (out, [r[3] for r in rows]), "seq": ck is not None}


LOAD_NOTE = "2 fF load, 50 ps input ramps"


def _first_delay(w: dict):
    """(t50 of the input edge, t50 of the output edge) for the first output change, or None."""
    v = max(w["clk"][1] + w["in"][1])
    half = v / 2
    t = w["t"]

    def crossings(x):
        return [t[i] for i in range(1, len(x)) if (x[i - 1] - half) * (x[i] - half) < 0]
    outs = crossings(w["out"][1])
    src = crossings(w["clk"][1] if w["seq"] else w["in"][1])
    for to in outs:
        before = [x for x in src if x < to]
        if before:
            return before[-1], to
    return None


def pdf(cell: str, md: str, out: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as mpimg
    import matplotlib.pyplot as plt
    d = paths.build_dir(cell)
    png = layout_png(cell, d / f"{cell}_layout.png")
    fig = plt.figure(figsize=(8.27, 11.69))
    fig.text(0.05, 0.97, f"{cell} - ucfg-cellport, IHP SG13G2", fontsize=15, weight="bold", va="top")
    ax = fig.add_axes([0.05, 0.74, 0.9, 0.2])
    ax.imshow(mpimg.imread(png))
    ax.set_axis_off()
    body = [ln for ln in md.splitlines()[1:] if not ln.startswith("The PDF")]
    fig.text(0.05, 0.72, "\n".join(_plain(body)), fontsize=6.2, family="monospace", va="top")
    axw = fig.add_axes([0.58, 0.06, 0.38, 0.25])
    try:
        w = waveform(cell, d / "datasheet_wave")
        t = [x * 1e9 for x in w["t"]]
        for (name, v), off in ((w["clk"], 2.8), (w["in"], 1.4), (w["out"], 0.0)):
            axw.plot(t, [x + off for x in v], lw=0.9, label=name)
        axw.set_xlabel("t (ns), tt, extracted netlist")
        axw.set_yticks([])
        axw.legend(fontsize=6, loc="upper right")
        axw.set_title(("clock to Q" if w["seq"] else "input to output") + " waveform", fontsize=8)
        z = _first_delay(w)
        if z:
            t0, t1 = z
            axz = fig.add_axes([0.08, 0.06, 0.38, 0.25])
            lo, hi = t0 - 0.15e-9, t1 + 0.25e-9
            sel = [i for i, x in enumerate(w["t"]) if lo <= x <= hi]
            for name, v in (w["clk"] if w["seq"] else w["in"], w["out"]):
                axz.plot([w["t"][i] * 1e12 for i in sel], [v[i] for i in sel], lw=1, label=name)
            axz.axvline(t0 * 1e12, ls=":", c="gray")
            axz.axvline(t1 * 1e12, ls=":", c="gray")
            axz.set_title(f"zoom: 50 % to 50 % = {(t1 - t0) * 1e12:.1f} ps (tt, {LOAD_NOTE})", fontsize=8)
            axz.set_xlabel("t (ps)")
            axz.set_ylabel("V")
            axz.legend(fontsize=6)
    except KitError as e:
        axw.set_axis_off()
        axw.text(0, 0.5, f"no waveform: {e}", fontsize=6, wrap=True)
    tmp = out.with_name(f".{out.name}.tmp")
    fig.savefig(tmp, format="pdf")
    fig.savefig(out.with_suffix(".png"), dpi=70)
    plt.close(fig)
    os.replace(tmp, out)
    return out


def _plain(lines):
    out = []
    for ln in lines:
        if re.match(r"^\|[-|]+\|$", ln):
            continue
        ln = ln.replace("**", "").replace("`", "")
        if ln.startswith("|"):
            ln = "  ".join(c.strip() for c in ln.strip("|").split("|"))
        out.append(ln[:150])
    return out


def md_path(cell: str) -> Path:
    return paths.VIEWS / "datasheet" / f"{cell}.md"


def pdf_path(cell: str) -> Path:
    return paths.BUILD / cell / f"{cell}_datasheet.pdf"


def _inputs_digest(cell: str, md: str) -> str:
    h = hashlib.sha256(md.encode())
    for f in (paths.gds(cell), paths.pex(cell), Path(__file__), Path(verilog.__file__)):
        h.update(f.read_bytes() if f.is_file() else b"-")
    return h.hexdigest()[:16]


def write(cell: str, want_pdf: bool = True) -> tuple[Path, Path | None]:
    """views/datasheet/CELL.md and build/CELL/CELL_datasheet.pdf (cached by what they read)."""
    paths.check_cell(cell)
    if not paths.gds(cell).is_file():
        raise KitError(f"{cell}: no layout {paths.gds(cell)} (run 'ucfg build {cell}')")
    md = markdown(cell)
    mdp = md_path(cell)
    if not (mdp.is_file() and mdp.read_text() == md):
        write_atomic(mdp, md)
    if not want_pdf:
        return mdp, None
    out = pdf_path(cell)
    stamp = out.with_suffix(".key")
    key = _inputs_digest(cell, md)
    if out.is_file() and stamp.is_file() and stamp.read_text() == key:
        return mdp, out
    pdf(cell, md, out)
    write_atomic(stamp, key)
    return mdp, out
