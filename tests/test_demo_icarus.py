"""Demonstrator tile (issue 6): every bitstream in tests/cases shifted into the tile's
configuration chain in Icarus on the cells' gate-level models (views/verilog/ucfg_cells.v), then
the tile's outputs checked against the configuration's reference model. The kit-cell variant of
the tile (sg13g2_dfrbp_1 / sg13g2_dlhq_1 configuration bits) takes the same bitstreams.
The routed netlist is checked the same way by `make demo` (demo/flow.py). A wrong bitstream
(tests/cases/demo/) must make the bench fail."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from ucfg import bitstream as bs, kit, paths, spec, tilebench as tb

CASES = sorted((paths.REPO / "tests" / "cases").glob("*.json"))
MODELS = paths.VIEWS / "verilog" / "ucfg_cells.v"
TILE = paths.REPO / "demo" / "tile"
WORK = paths.BUILD / "test" / "demo_icarus"
WRONG = paths.REPO / "tests" / "cases" / "demo" / "and4_comb_lut_inverted.bits"
CHECKS_MIN = spec.limit("demo.icarus_checks_min")      # checks one bench must make



def test_iverilog_present():
    # the bitstream tests below need Icarus; a machine without it fails here instead of skipping
    assert shutil.which("iverilog"), "iverilog is not on PATH"


def kit_verilog() -> list[Path]:
    d = kit.pdk_root() / "libs.ref/sg13g2_stdcell/verilog"
    return [d / "sg13g2_udp.v", d / "sg13g2_stdcell.v"]


def test_cases_exist_and_bits_are_current():
    assert len(CASES) >= spec.limit("demo.bitstream_cases_min")
    for c in CASES:
        bits = c.with_suffix(".bits")
        assert bits.is_file(), f"{bits} missing: run ucfg bitstream {c}"
        assert bs.read_bits(bits) == bs.TileConfig.load(c).shift_order(), f"{bits} is stale"


@pytest.mark.parametrize("case", CASES, ids=[c.stem for c in CASES])
def test_tile_bitstream(case):
    s = tb.Schedule(bs.TileConfig.load(case))
    checks, errors, log = tb.run_icarus(s, [MODELS, TILE / "ucfg_tile.v"], WORK)
    assert errors == 0, log
    assert checks >= CHECKS_MIN


@pytest.mark.parametrize("case", CASES, ids=[c.stem for c in CASES])
def test_kit_tile_bitstream(case):
    s = tb.Schedule(bs.TileConfig.load(case))
    checks, errors, log = tb.run_icarus(s, [MODELS, *kit_verilog(), TILE / "ucfg_tile_kit.v"],
                                        WORK, top="ucfg_tile_kit")
    assert errors == 0, log
    assert checks >= CHECKS_MIN


def test_wrong_bitstream_is_caught():
    # the bench must fail when the tile holds another configuration than the one checked:
    # the committed and4_comb stream with its LUT bits inverted, checked against and4_comb
    cfg = bs.TileConfig.load(paths.REPO / "tests" / "cases" / "and4_comb.json")
    s = tb.Schedule(cfg)
    good = tb.icarus_tb(s)
    wrong = bs.read_bits(WRONG)
    # the wrong stream differs from the right one in exactly the 16 LUT bits (shift order: p25 first)
    lut = sorted(bs.N_BITS - 1 - p for p in bs.LUT_BITS)
    assert [k for k, (a, b) in enumerate(zip(s.bits, wrong)) if a != b] == lut, f"{WRONG.name} is stale"
    # shift the wrong bits, check against the right expectations
    bad_bits = "\n".join(f"    CSI = {b}; #{s.period};" for b in wrong)
    good_bits = "\n".join(f"    CSI = {b}; #{s.period};" for b in s.bits)
    assert good_bits in good
    WORK.mkdir(parents=True, exist_ok=True)
    s2 = tb.Schedule(cfg)
    s2.cfg = bs.TileConfig(cfg.name + "_wrong", cfg.truth, cfg.route, cfg.out)
    text = good.replace(good_bits, bad_bits)
    orig = tb.icarus_tb
    try:
        tb.icarus_tb = lambda *_a, **_k: text
        _, errors, _ = tb.run_icarus(s2, [MODELS, TILE / "ucfg_tile.v"], WORK)
    finally:
        tb.icarus_tb = orig
    assert errors > 0


# the v0 tiles (demo/tile/ucfg_tile_v0*.v): what `make demo` places and routes while
# ucf_cfgchain_8 / ucf_lut4_1 have no layout; same ports, bit order and bitstreams
@pytest.mark.parametrize("top", ["ucfg_tile_v0", "ucfg_tile_v0_kit"])
@pytest.mark.parametrize("case", CASES, ids=[c.stem for c in CASES])
def test_v0_tile_bitstream(case, top):
    s = tb.Schedule(bs.TileConfig.load(case))
    src = [MODELS, *kit_verilog(), TILE / "ucfg_v0_parts.v", TILE / f"{top}.v"]
    checks, errors, log = tb.run_icarus(s, src, WORK / top, top=top)
    assert errors == 0, log
    assert checks >= CHECKS_MIN
