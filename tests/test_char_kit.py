"""Trust the characterizer: our benches on the kit's own netlists against the kit Liberty
(sg13g2_stdcell_typ_1p20V_25C.lib), same slew and load, 50 %-50 %, tolerance trust.kit_tol_ps
(spec/limits.toml).

Issue 7: the clock-to-Q bench on the kit's sg13g2_dfrbp_1 schematic netlist
(libs.ref/sg13g2_stdcell/spice) set beside the kit Liberty at the first table point. The
extracted kit layout (Magic C, ucfg.sim.kit_pex) bounds it from the other side.
The input edges are driver-shaped (ucfg/char/bench.py); with the former linear ramp the kit
inv_1 missed its Liberty by up to 161 ps. See reports/characterizer.md for the numbers.
"""
import re

import pytest

from ucfg import kit, sim, spec as S
from ucfg.char import timing as TM
from ucfg.char.spec import cond, grid, spec

CELL = "sg13g2_dfrbp_1"
TOL = S.limit("trust.kit_tol_ps") * 1e-12


def _kit_table(cell, pin, name):
    """(index_1 s, index_2 F, values s) of the kit Liberty table `name` of `pin` (first timing group)."""
    text = kit.stdcell_lib("tt").read_text()
    blk = text[text.index(f"cell ({cell})"):]
    blk = blk[blk.index(f"pin ({pin})"):]
    m = re.search(rf"{name} \(\w+\) \{{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);"
                  rf"\s*values \( \\(.*?)\);", blk, re.S)
    i1 = [float(x) * 1e-9 for x in m.group(1).split(",")]
    i2 = [float(x) * 1e-12 for x in m.group(2).split(",")]
    vals = [[float(x) * 1e-9 for x in row.split(",")] for row in re.findall(r"\"([^\"]+)\"", m.group(3))]
    return i1, i2, vals


def _first_row(kind):
    g = grid("tt")
    pts = [(g["slew"][0], c) for c in g["load"]]
    return TM.clk_q(sim.dut_netlist(CELL, kind), spec(CELL), cond("tt"), pts)


@pytest.fixture(scope="module")
def extracted():
    return _first_row("pex")


@pytest.fixture(scope="module")
def schematic():
    return _first_row(None)


def test_kit_extraction_is_the_kit_cell():
    """The extraction has the schematic's ports and device count (a broken read would not)."""
    net = sim.dut_netlist(CELL, "pex")
    sch = sim.dut_netlist(CELL)
    assert net.kind == "kitpex" and sch.kind == "kit"
    assert {p.upper() for p in net.ports} == {p.upper() for p in sch.ports}
    count = lambda t: sum(1 for ln in t.splitlines() if ln[:1] in "XxMm" and "sg13_lv_" in ln)
    assert count(net.text) == count(sch.text) > S.limit("trust.kit_devices_min")
    caps = sum(1 for ln in net.text.splitlines() if ln.startswith("C"))
    assert caps > S.limit("trust.kit_pex_caps_min")                                # parasitic C present
    assert not str(sim.kit_pex(CELL)).startswith(str(kit.pdk_root()))          # written to build/, not the kit


@pytest.mark.parametrize("arc,table", [("rise", "cell_rise"), ("fall", "cell_fall")])
def test_clk_q_kit_liberty_lies_between_schematic_and_extraction(schematic, extracted, arc, table):
    """Issue 7's trust check on the kit flop, over the kit Liberty's first row (18.6 ps, all seven loads).

    The kit states how its Liberty was made (libs.ref/sg13g2_stdcell/doc/ReleaseNotes.txt, Rev0.1.0:
    "re-characterized with updated QRC tech file and 'buf_1' active driver setting for all input pins"):
    on QRC-extracted netlists, which the kit does not ship. Parasitic C only slows these arcs, so with a
    right bench the shipped schematic (no parasitics) is not slower than the kit Liberty, and our Magic
    extraction of the kit's own layout (all C, more than QRC's: reports/characterizer.md) is not faster;
    each within the same tolerance, trust.kit_tol_ps (5 ps). The former form, |schematic - Liberty|
    < 5 ps at the first point, asked the schematic for the parasitics it lacks: fall 7.3 ps fast, and
    still 5-6 ps fast with the kit's buf_1 as an active driver (benches/trust_active_driver.sp). The
    bench itself is held to that tolerance on a cell without internal wiring
    (test_inv_1_schematic_tracks_kit_liberty, whole 4x7 block)."""
    _, loads, vals = _kit_table(CELL, "Q", table)
    rows = [(c * 1e15, s[arc] * 1e12, lib * 1e12, e[arc] * 1e12)
            for c, s, e, lib in zip(loads, schematic, extracted, vals[0])]
    for c, sch, lib, ext in rows:
        print(f"{arc} {c:5.1f} fF: schematic {sch:6.1f} ps, kit Liberty {lib:6.1f} ps, extracted {ext:6.1f} ps")
    bad = [r for r in rows if not (r[1] - r[2] < TOL * 1e12 and r[3] - r[2] > -TOL * 1e12)]
    assert not bad, (f"{arc} (load fF, schematic, kit Liberty, extracted ps) outside {TOL * 1e12:g} ps "
                     f"of the bracket: {bad}")


@pytest.mark.parametrize("table,arc", [("cell_rise", "rise"), ("cell_fall", "fall")])
def test_inv_1_schematic_tracks_kit_liberty(table, arc):
    """The bench tracks the kit Liberty across slews and loads on the kit inv_1 (no internal node):
    the first four slews (18.6-329 ps) x all seven loads within trust.kit_tol_ps."""
    cell = "sg13g2_inv_1"
    i1, i2, vals = _kit_table(cell, "Y", table)
    pts = [(s, c) for s in i1[:4] for c in i2]
    res = TM.comb(sim.dut_netlist(cell), spec(cell), cond("tt"), pts)["A"]
    bad = [(s * 1e12, c * 1e15, r[arc] * 1e12, vals[i1.index(s)][i2.index(c)] * 1e12)
           for (s, c), r in zip(pts, res) if abs(r[arc] - vals[i1.index(s)][i2.index(c)]) >= TOL]
    assert not bad, f"{cell} {arc} (slew ps, load fF, ours ps, kit Liberty ps): {bad}"
