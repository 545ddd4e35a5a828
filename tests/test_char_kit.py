"""Trust the characterizer: our clk->Q bench on the kit's sg13g2_dfrbp_1 schematic vs the kit Liberty."""
import re

import pytest

from ucfg import kit, sim
from ucfg.char import timing as TM
from ucfg.char.spec import cond, grid, spec

CELL = "sg13g2_dfrbp_1"


def _kit_table(name):
    text = kit.stdcell_lib("tt").read_text()
    blk = text[text.index(f"cell ({CELL})"):]
    blk = blk[blk.index("pin (Q)"):]
    m = re.search(rf"{name} \(\w+\) \{{.*?values \( \\(.*?)\);", blk, re.S)
    return [[float(x) * 1e-9 for x in row.split(",")] for row in re.findall(r"\"([^\"]+)\"", m.group(1))]


@pytest.fixture(scope="module")
def measured():
    g = grid("tt")
    pts = [(g["slew"][0], c) for c in g["load"]]
    return TM.clk_q(sim.dut_netlist(CELL), spec(CELL), cond("tt"), pts)


@pytest.mark.parametrize("arc,table", [("rise", "cell_rise"), ("fall", "cell_fall")])
def test_clk_q_within_a_few_ps_of_kit_liberty(measured, arc, table):
    """At the kit's first table point (18.6 ps, 1 fF), 50 %-50 %. Open problem: measured 9.8 ps (rise)
    and 11 ps (fall) faster than the Liberty; see reports/characterizer.md. Not loosened."""
    ours, lib = measured[0][arc], _kit_table(table)[0][0]
    assert abs(ours - lib) < 5e-12, f"ours {ours * 1e12:.1f} ps, kit Liberty {lib * 1e12:.1f} ps"
