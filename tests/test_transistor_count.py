"""24 sg13_lv devices, 6 gated by CLK, both in the hand CDL and in the LVS-extracted layout netlist."""
import re
from pathlib import Path

from conftest import CELL
from ucfg import paths

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
# the S2CFF's design (the thesis's counts), not limits: 24 transistors, 6 of them gated by CLK
DEVICES, CLK_GATED = 24, 6


def mos_lines(text: str, top: str) -> list[list[str]]:
    text = re.sub(r"\n\+", " ", text)          # join continuation lines
    body = re.search(rf"^\.SUBCKT\s+{top}\b.*?^\.ENDS", text, re.M | re.S | re.I)
    assert body, f"no subckt {top}"
    return [ln.split() for ln in body.group(0).splitlines()[1:] if ln[:1] in ("M", "m")]


def check(devs: list[list[str]]) -> None:
    assert len(devs) == DEVICES, [d[0] for d in devs]
    assert {d[5] for d in devs} <= MODELS
    # M d g s b model: the gate is the 3rd field
    clk = [d[0] for d in devs if d[2] == "CLK"]
    assert len(clk) == CLK_GATED, clk


def test_cdl_count():
    check(mos_lines(paths.cdl(CELL).read_text(), CELL))


def test_extracted_count(s2cff_lvs):
    _, run_dir = s2cff_lvs
    cir = run_dir / f"{CELL}_extracted.cir"
    assert cir.is_file(), f"no {cir}"
    # S2CFF has no parallel fingers, so merging must not change the count
    check(mos_lines(cir.read_text(), CELL))
