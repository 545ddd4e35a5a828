"""The demonstrator block's SDC, derates, flow settings and corner-RC pairs are spec/block.toml's.

demo/orfs/constraint.sdc and demo/orfs/config.mk are read as the flow reads them and compared with
spec/; any difference fails, naming the item. Planted copies (tests/cases/block/*.patch, each one
value just off on one side, applied to a copy) must each fail naming only that item.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ucfg import paths, spec

CASES = paths.REPO / "tests" / "cases" / "block"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def _ports(text: str) -> list[str]:
    m = re.fullmatch(r"\[get_ports\s+(?:\{([^}]*)\}|(\S+))\]", text.strip())
    assert m, f"cannot read port list {text!r}"
    return (m.group(1) or m.group(2)).split()


def read_sdc(path: Path) -> dict:
    """The SDC's clocks, clock groups, I/O delays and derates; any other command is an error."""
    out = {"clock": {}, "asynchronous": [], "io_delay": [], "derates": []}
    for ln in path.read_text().splitlines():
        ln = ln.split("#", 1)[0].strip()
        if not ln or ln.startswith("current_design"):
            continue
        if m := re.fullmatch(r"create_clock\s+-name\s+(\S+)\s+-period\s+(\S+)\s+(\[.*\])", ln):
            out["clock"][m.group(1)] = (float(m.group(2)), _ports(m.group(3)))
        elif m := re.fullmatch(r"set_clock_groups\s+-asynchronous\s+(.*)", ln):
            out["asynchronous"] = [g.split() for g in re.findall(r"-group\s+(?:\{([^}]*)\}|(\S+))", m.group(1))
                                   for g in [g[0] or g[1]]]
        elif m := re.fullmatch(r"set_(input|output)_delay\s+(\S+)\s+-clock\s+(\S+)\s+(\[.*\])", ln):
            out["io_delay"].append((m.group(1), m.group(3), tuple(_ports(m.group(4))), float(m.group(2))))
        elif ln.startswith("set_timing_derate"):
            out["derates"].append(ln)
        else:
            raise AssertionError(f"{path.name}: a command spec/block.toml does not state: {ln}")
    return out


def read_config(path: Path) -> dict:
    """`export NAME = VALUE` (also ?=) settings of an ORFS config.mk, as text."""
    out = {}
    for ln in path.read_text().splitlines():
        if m := re.fullmatch(r"\s*export\s+(\w+)\s*\??=\s*(.*?)\s*", ln.split("#", 1)[0]):
            out[m.group(1)] = m.group(2)
    return out


def differences(repo: Path, sp: spec.Spec) -> list[str]:
    """Every way the block's files differ from spec/block.toml (empty when they agree)."""
    b, diffs = sp.block, []
    sdc, cfg = read_sdc(repo / b["sdc"]), read_config(repo / b["config"])
    want = {c["name"]: (float(c["period_ns"]), [c["port"]]) for c in b["clock"]}
    for name in sorted(set(want) | set(sdc["clock"])):
        if want.get(name) != sdc["clock"].get(name):
            diffs.append(f"clock {name}: SDC {sdc['clock'].get(name)} spec {want.get(name)}")
    if sorted(map(sorted, sdc["asynchronous"])) != sorted(map(sorted, b["asynchronous"])):
        diffs.append(f"asynchronous clock groups: SDC {sdc['asynchronous']} spec {b['asynchronous']}")
    want_io = {(d["dir"], d["clock"], tuple(d["ports"])): float(d["delay_ns"]) for d in b["io_delay"]}
    got_io = {(d, c, p): v for d, c, p, v in sdc["io_delay"]}
    for key in sorted(set(want_io) | set(got_io)):
        if want_io.get(key) != got_io.get(key):
            diffs.append(f"{key[0]} delay {' '.join(key[2])} on {key[1]}: SDC {got_io.get(key)} spec {want_io.get(key)}")
    if sdc["derates"] != list(b["derates"]):
        diffs.append(f"derates: SDC {sdc['derates']} spec {b['derates']}")
    for k, v in b["flow"].items():
        if cfg.get(k) != v:
            diffs.append(f"flow {k}: config.mk {cfg.get(k)!r} spec {v!r}")
    # each corner the block is timed at pairs its Liberty with the RC corner spec/corners.toml names
    for name in b["corners"]:
        c = sp.corner(name)
        for var, want_file in (("RCX_RULES", c.rc_rules), ("SET_RC_TCL", c.set_rc)):
            got = Path(cfg.get(var, "")).name
            if got != want_file:
                diffs.append(f"corner {name} RC {var}: config.mk {got!r} spec {want_file!r}")
    return diffs


def test_block_files_are_the_spec():
    assert differences(paths.REPO, spec.spec()) == []


def test_block_rc_files_and_liberty_exist():
    """The RC corner files named exist in the platform, and each block corner has a Liberty stem."""
    sp = spec.spec()
    for name in sp.block["corners"]:
        c = sp.corner(name)
        for f in (c.rc_rules, c.set_rc):
            assert (FLOW_HOME / "platforms/ihp-sg13g2" / f).is_file(), f
        assert c.liberty


def _patched(tmp_path: Path, patch: Path) -> Path:
    """A copy of the block's files with one committed patch applied (the patch must apply)."""
    sp = spec.spec()
    for rel in (sp.block["sdc"], sp.block["config"]):
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(paths.REPO / rel, tmp_path / rel)
    p = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i", str(patch)],
                       cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0, f"{patch.name} no longer applies: {p.stdout}{p.stderr}"
    return tmp_path


PLANTED = {
    "sdc_cclk_period_above.patch": "clock cclk",
    "sdc_uclk_period_below.patch": "clock uclk",
    "sdc_cse_input_delay_above.patch": "input delay CSE CSI CLOAD on cclk",
    "sdc_out_output_delay_below.patch": "output delay OUT THRU on uclk",
    "sdc_derate_added.patch": "derates",
    "config_or_seed.patch": "flow OR_SEED",
    "config_utilization.patch": "flow CORE_UTILIZATION",
    "config_rc_rules.patch": "RC RCX_RULES",
}


@pytest.mark.parametrize("patch,item", sorted(PLANTED.items()))
def test_one_value_just_off_fails_naming_it(tmp_path, patch, item):
    diffs = differences(_patched(tmp_path, CASES / patch), spec.spec())
    assert diffs, f"{patch}: not caught"
    # one item off: every difference names it (the RC rules are named once per block corner)
    assert all(item in d for d in diffs), diffs
    if not patch.startswith("config_rc"):
        assert len(diffs) == 1, diffs


def test_every_planted_case_is_listed():
    assert sorted(p.name for p in CASES.glob("*.patch")) == sorted(PLANTED)
