"""Trust the characterizer: our clk->Q bench on the reference the kit Liberty was made from.

The kit's sg13g2_dfrbp_1 schematic netlist (libs.ref/sg13g2_stdcell/spice) is 9-11 ps faster than
the kit Liberty at the first table point (reports/characterizer.md), so the Liberty was probably
characterized on an extracted netlist. The reference here is therefore the kit cell's own layout
(libs.ref/sg13g2_stdcell/gds, read in place, never copied into the repository) extracted by Magic
with parasitic C exactly as our cells are (ucfg.pex, via ucfg.sim.kit_pex into build/kitpex/), run
through the same bench and set beside the kit Liberty with the same 5 ps tolerance. The schematic
figure is kept as a reported number (printed, and in reports/characterizer.md), not a pass mark.
"""
import re

import pytest

from ucfg import kit, sim
from ucfg.char import timing as TM
from ucfg.char.spec import cond, grid, spec

CELL = "sg13g2_dfrbp_1"
TOL = 5e-12


def _kit_table(name):
    text = kit.stdcell_lib("tt").read_text()
    blk = text[text.index(f"cell ({CELL})"):]
    blk = blk[blk.index("pin (Q)"):]
    m = re.search(rf"{name} \(\w+\) \{{.*?values \( \\(.*?)\);", blk, re.S)
    return [[float(x) * 1e-9 for x in row.split(",")] for row in re.findall(r"\"([^\"]+)\"", m.group(1))]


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
    assert count(net.text) == count(sch.text) > 20
    assert sum(1 for ln in net.text.splitlines() if ln.startswith("C")) > 20     # parasitic C present
    assert not str(sim.kit_pex(CELL)).startswith(str(kit.pdk_root()))          # written to build/, not the kit


@pytest.mark.parametrize("arc,table", [("rise", "cell_rise"), ("fall", "cell_fall")])
def test_clk_q_extracted_kit_cell_within_5ps_of_kit_liberty(extracted, schematic, arc, table):
    """At the kit's first table point (18.6 ps, 1 fF), 50 %-50 %, tolerance 5 ps (not widened).
    Open problem (reports/characterizer.md): Magic's C extraction of the kit layout is 15 ps (rise)
    and 26 ps (fall) slower than the kit Liberty, the schematic 10-11 ps faster; neither reproduces it."""
    lib = _kit_table(table)[0][0]
    ours, sch = extracted[0][arc], schematic[0][arc]
    print(f"{arc}: extracted {ours * 1e12:.1f} ps, schematic {sch * 1e12:.1f} ps, kit Liberty {lib * 1e12:.1f} ps")
    assert abs(ours - lib) < TOL, (f"extracted kit cell {ours * 1e12:.1f} ps, kit Liberty {lib * 1e12:.1f} ps "
                                   f"(schematic {sch * 1e12:.1f} ps)")
