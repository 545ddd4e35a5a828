"""Every signal pin of every cell LEF has a detailed-route access point in OpenROAD.

The block router (TritonRoute, `detailed_route` in OpenROAD-flow-scripts) first runs pin access
(FlexPA): for each pin it looks for a Via1 on the pin's Metal1 with a clean Metal2 stub out of it,
or a planar Metal1 way in. A pin boxed in by the cell's own Metal2 (LEF OBS, other pins' ports)
gets none and the flow stops with "DRT-0073 No access point for INST/PIN". For each cell LEF of
views/lef (one OpenROAD run per cell) this test places the cell twice in a two-row design (row 0
R0, row 1 flipped MX, at two x offsets against the 0.42 um Metal2 tracks), connects every signal
pin to a net of its own, runs OpenROAD's `pin_access` with the platform's tracks and routing
layers (Metal2..Metal5) and asserts no DRT-0073 and at least one preferred access point on every
signal pin of every instance (spec/limits.toml pin_access.min_pref_points). The check's own test
runs it on two committed LEFs (tests/cases/pin_access/): a pin walled in by Metal2 and the same pin free.

`python tests/test_pin_access.py LEF...` runs the same check on the given LEFs (e.g. an old one).
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from conftest import CASES, run_guarded
from ucfg import kit, leflib, spec

PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2"
TECH = PLATFORM / "lef/sg13g2_tech.lef"
STDCELL = PLATFORM / "lef/sg13g2_stdcell.lef"   # defines the site CoreSite
TRACKS = PLATFORM / "make_tracks.tcl"
# OpenROAD's threads for pin_access: the machine is shared. Not a limit (the verdict does not depend on it)
THREADS = 2


def m2_period() -> int:
    """Sites after which an instance's x offset against the platform's Metal2 tracks repeats:
    lcm(site, Metal2 pitch) / site (0.48 and 0.42 um: 7 sites = 3.36 um = 8 tracks)."""
    pitch = float(re.search(r"^make_tracks Metal2 .*-x_pitch (\S+)", TRACKS.read_text(), re.M).group(1))
    site, m2 = round(kit.SITE_W / kit.DBU), round(pitch / kit.DBU)
    return math.lcm(site, m2) // site


def openroad_bin() -> str:
    """openroad on PATH, else the one of OpenROAD-flow-scripts next to $FLOW_HOME."""
    ors = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")).parent / "tools/install/OpenROAD/bin/openroad"
    return shutil.which("openroad") or (str(ors) if ors.is_file() else kit.tool("openroad"))


def macros(lef: Path) -> dict[str, tuple[float, list[str]]]:
    """{macro: (width, signal pins)} of a LEF file."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\s*$", lef.read_text(), re.M | re.S):
        body = m.group(2)
        width = float(re.search(r"SIZE (\S+) BY", body).group(1))
        pins = [p.group(1) for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\s*$", body, re.M | re.S)
                if re.search(r"USE SIGNAL", p.group(2))]
        out[m.group(1)] = (width, pins)
    return out


def design(lefs: list[Path]) -> tuple[str, str, dict[str, tuple[str, str]]]:
    """Verilog, Tcl and {instance: (macro, orientation)}: each macro once per row."""
    cells = {name: v for f in lefs for name, v in macros(f).items()}
    verilog, place, insts = ["module top ();"], [], {}
    width, period = 0.0, m2_period()
    for row, orient in ((0, "R0"), (1, "MX")):
        x = kit.SITE_W                           # in sites: x = k * SITE_W
        for c, (name, (w, pins)) in enumerate(sorted(cells.items())):
            k = round(x / kit.SITE_W)
            want = (c + 3 * row) % period        # each instance at its own offset to the tracks
            k += (want - k) % period
            inst = f"u_{name}_{orient}"
            insts[inst] = (name, orient)
            verilog += [f"  wire {inst}_{p};" for p in pins]
            verilog.append(f"  {name} {inst} (" + ", ".join(f".{p}({inst}_{p})" for p in pins) + ");")
            place.append(f"place_inst -name {inst} -cell {name} -origin {{{k * kit.SITE_W:.2f} {row * kit.ROW_H:.2f}}} "
                         f"-orientation {orient} -status FIRM")
            x = (k + round(w / kit.SITE_W) + 1) * kit.SITE_W
        width = max(width, x + kit.SITE_W)
    verilog.append("endmodule")
    die = f"{{0 0 {width:.2f} {2 * kit.ROW_H:.2f}}}"
    tcl = [f"read_lef {TECH}", f"read_lef {STDCELL}", *(f"read_lef {f}" for f in lefs),
           "read_verilog top.v", "link_design top",
           f"initialize_floorplan -site CoreSite -die_area {die} -core_area {die}",
           f"source {TRACKS}", *place,
           "set_routing_layers -signal Metal2-Metal5",
           f"set_thread_count {THREADS}",
           "pin_access",
           "foreach it [[ord::get_db_block] getITerms] {",
           "  if {[$it getNet] ne \"NULL\"} {",
           "    puts \"AP [[$it getInst] getName] [[$it getMTerm] getName] [llength [$it getPrefAccessPoints]]\"",
           "  }",
           "}"]
    return "\n".join(verilog) + "\n", "\n".join(tcl) + "\n", insts


def pin_access(lefs: list[Path], work: Path) -> tuple[list[str], subprocess.CompletedProcess]:
    """Pins with fewer preferred access points than pin_access.min_pref_points (or a DRT-0073),
    as 'macro/PIN (orientation)'; empty when every pin has enough."""
    v, tcl, insts = design(lefs)
    (work / "top.v").write_text(v)
    (work / "pin_access.tcl").write_text(tcl)
    p = run_guarded([openroad_bin(), "-no_init", "-exit", "pin_access.tcl"], "guard.openroad_pin_access_s",
                    cwd=work, capture_output=True, text=True)
    out = p.stdout + p.stderr
    bad = set()
    for inst, pin in re.findall(r"DRT-0073\] No access point for (\S+)/(\S+) ", out):
        name, orient = insts[inst]
        bad.add(f"{name}/{pin} ({orient})")
    seen = set()
    for inst, pin, n in re.findall(r"^AP (\S+) (\S+) (\d+)$", out, re.M):
        seen.add((inst, pin))
        if int(n) < spec.limit("pin_access.min_pref_points"):
            bad.add(f"{insts[inst][0]}/{pin} ({insts[inst][1]})")
    if not bad:
        want = {(i, pin) for i, (name, _) in insts.items() for f in lefs
                for pin in macros(f).get(name, (0, []))[1]}
        if p.returncode != 0 or want - seen:
            raise AssertionError(f"openroad pin_access did not finish (rc {p.returncode}):\n{out[-3000:]}")
    return sorted(bad), p


WALLED = CASES / "pin_access" / "boxed_walled.lef"   # pin A walled in by Metal2, pin B free
FREE = CASES / "pin_access" / "boxed_free.lef"       # the same cell, the top strap moved up: both free


def test_check_finds_a_pin_boxed_in_by_metal2(tmp_path):
    """The check itself: pin A is walled in by Metal2 on all four sides (0.34 um above it, about the
    width of the gap the cell leaves between two straps), pin B below is free."""
    # the two committed LEFs differ only in the lower edge of the Metal2 strap above pin A
    walled, free = ([ln for ln in f.read_text().splitlines() if not ln.startswith("#")] for f in (WALLED, FREE))
    diff = [(a, b) for a, b in zip(walled, free) if a != b]
    assert len(walled) == len(free) and diff == [("      RECT 0 2.085 2.88 3.78 ;", "      RECT 0 2.785 2.88 3.78 ;")]
    (tmp_path / "walled").mkdir()
    bad, _ = pin_access([WALLED], tmp_path / "walled")
    assert bad and all(b.startswith("ucfg_test_boxed/A ") for b in bad), bad
    # the same pin with the strap above it moved up by a Metal2 pitch or so: a stub fits
    (tmp_path / "free").mkdir()
    bad, _ = pin_access([FREE], tmp_path / "free")
    assert bad == []


@pytest.mark.parametrize("lef", leflib.cell_lefs(), ids=lambda f: f.stem)
def test_every_signal_pin_has_an_access_point(lef, tmp_path):
    """One OpenROAD run per cell LEF. Most cells take seconds; a cell with long Metal2/Metal3 PIN
    ports (a pin strapped along the whole cell) has hundreds of access points per pin and FlexPA's
    access-pattern step takes minutes on it (ucf_lut4_1 about 10 min for its two instances)."""
    bad, p = pin_access([lef], tmp_path)
    assert bad == [], (f"pins with fewer than {spec.limit('pin_access.min_pref_points')} preferred access "
                       "points (none: DRT-0073): " + ", ".join(bad))
    assert "[ERROR" not in p.stdout + p.stderr


if __name__ == "__main__":
    with tempfile.TemporaryDirectory() as d:
        bad, p = pin_access([Path(a).resolve() for a in sys.argv[1:]], Path(d))
    print("\n".join(bad) if bad else "every signal pin has an access point")
    sys.exit(1 if bad else 0)
