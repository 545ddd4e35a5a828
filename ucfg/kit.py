"""Kit facts for IHP SG13G2: layers, design rules, site, rails, corners and tool paths.

Layer numbers and rule values are read from the kit's own files (sg13g2.lyp and the KLayout DRC
deck's sg13g2_tech_default.json); only what the kit does not state as data (cell conventions
observed in sg13g2_stdcell) is written here; the corners are the specification's (spec/corners.toml).
"""
from __future__ import annotations

import functools
import json
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    """A missing kit, tool or bad user input: reported as one line, non-zero exit."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set (it must point at the folder holding ihp-sg13g2)")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"PDK_ROOT={root} has no ihp-sg13g2 kit")
    return kit


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise KitError(f"required tool '{name}' is not on PATH")
    return path


def kit_python() -> str:
    """The Python that has klayout.db for the kit's run_drc.py / run_lvs.py."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe:
        raise KitError("no Python for the kit's KLayout decks (set PYTHON_EXE)")
    return exe


def kit_env() -> dict:
    """Environment for kit tools: the machine may preset PDK to another kit."""
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(pdk_root().parent)
    return env


# ---------------------------------------------------------------- layers
@functools.lru_cache(None)
def layers() -> dict[str, tuple[int, int]]:
    """Kit layer name (e.g. 'Metal1.drawing', 'Metal1.pin', 'Metal1.text') -> (layer, datatype)."""
    lyp = (pdk_root() / "libs.tech/klayout/tech/sg13g2.lyp").read_text()
    out = {}
    for blk in lyp.split("<properties>")[1:]:
        n = re.search(r"<name>([^<]*)</name>", blk)
        s = re.search(r"<source>(\d+)/(\d+)", blk)
        if n and s:
            out[n.group(1).split()[0]] = (int(s.group(1)), int(s.group(2)))
    return out


def layer(name: str) -> tuple[int, int]:
    """Short kit names: 'Activ', 'GatPoly', 'Cont', 'Metal1', 'Metal1.pin', 'Metal1.text', ..."""
    # the cell outline is drawn on prBoundary's 'boundary' purpose (189/4), as in sg13g2_stdcell
    full = name if "." in name else name + (".boundary" if name == "prBoundary" else ".drawing")
    ly = layers()
    if full in ly:
        return ly[full]
    for alias in (name, name.replace(".text", ".label")):
        if alias in ly:
            return ly[alias]
    raise KitError(f"layer {name} not in the kit's sg13g2.lyp")


# ---------------------------------------------------------------- rules
@functools.lru_cache(None)
def rules() -> dict[str, float]:
    """DRC rule values in um, keyed like the deck ('M1_b', 'Cnt_e', 'Mn_d' ...)."""
    f = pdk_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    return {k: float(v) for k, v in json.loads(f.read_text())["drc_rules"].items()
            if isinstance(v, (int, float))}


def rule(name: str) -> float:
    return rules()[name]


# ---------------------------------------------------------------- site and rails
# sg13g2_stdcell conventions (measured over the library's cells, see "IHP SG13G2 standard-cell quick
# recipes (tested)", section 2. Extract a kit cell (study only) and the cell conventions)
SITE_W = 0.48
ROW_H = 3.78
RAIL_W = 0.44             # Metal1 rails centred on y = 0 and y = ROW_H
TAP_H = 0.30              # rail tap Activ height (VSS tap p+, VDD tap n+)
TAP_PSD = 0.18            # pSD half height over the VSS tap
NWELL_Y0 = 1.75           # NWell lower edge at both cell edges
NWELL_EXT = 0.24          # NWell beyond the cell edges
NWELL_Y1 = 4.17           # NWell top, over the VDD tap
PSD_Y0, PSD_Y1 = 1.76, 3.60   # PMOS pSD band
PSD_EXT = 0.07            # pSD beyond the cell edges
CONT_PITCH = 0.48         # rail contacts at x = 0.24 + k*0.48
DBU = 0.001

L_MIN = 0.13
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def snap_width(w: float) -> float:
    n = -(-round(w / DBU) // round(SITE_W / DBU))
    return round(n * SITE_W, 3)


# ---------------------------------------------------------------- corners
@dataclass(frozen=True)
class Corner:
    name: str
    lib: str        # section of cornerMOSlv.lib
    vdd: float
    temp: float
    liberty: str    # Liberty file stem (kit naming)


def corners() -> dict[str, Corner]:
    """The library's corners, as spec/corners.toml states them (the one source)."""
    from . import spec
    return {c.name: Corner(c.name, c.section, c.vdd, c.temp, c.liberty) for c in spec.corners()}


def __getattr__(name):
    # kit.CORNERS reads spec/ when first used (spec.py imports this module for KitError)
    if name == "CORNERS":
        return corners()
    raise AttributeError(name)


def corner(name: str) -> Corner:
    try:
        return corners()[name]
    except KeyError:
        raise KitError(f"unknown corner '{name}' (known: {', '.join(corners())})") from None


# ---------------------------------------------------------------- kit files
def drc_script() -> Path:
    return pdk_root() / "libs.tech/klayout/tech/drc/run_drc.py"


def lvs_script() -> Path:
    return pdk_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"


def magicrc() -> Path:
    return pdk_root() / "libs.tech/magic/ihp-sg13g2.magicrc"


def spiceinit() -> Path:
    return pdk_root() / "libs.tech/ngspice/.spiceinit"


def stdcell_gds() -> Path:
    return pdk_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def stdcell_spice() -> Path:
    return pdk_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def stdcell_lib(corner_name: str = "tt") -> Path:
    """The kit's sg13g2_stdcell Liberty of a corner (spec/corners.toml's kit_liberty)."""
    from . import spec
    c = spec.spec().corner(corner_name)
    if not c.kit_liberty:
        raise KitError(f"the kit ships no sg13g2_stdcell Liberty for corner '{corner_name}'")
    return pdk_root() / f"libs.ref/sg13g2_stdcell/lib/{c.kit_liberty}.lib"
