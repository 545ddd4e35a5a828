"""views/verilog/ucfg_cells.v: current, complete, compiles in Icarus, reads in Yosys as a blackbox
library, implements each cell's function, and agrees with the extracted netlist in ngspice (tt)."""
from __future__ import annotations

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from ucfg import kit, modelcheck, paths, pex, verilog

WORK = paths.BUILD / "test" / "verilog"
VFILE = verilog.OUT
CASES = paths.REPO / "tests" / "cases" / "verilog"


def test_committed_file_is_generated_text():
    assert VFILE.read_text() == verilog.text(), "run: python -m ucfg.verilog"


def test_every_cell_has_a_model_with_the_cdl_pins():
    assert verilog.missing_models() == []
    for c in paths.cell_names():
        m = verilog.model(c)
        assert set(verilog.cdl_pins(c)) == set(m.inputs) | set(m.outputs)
        assert f"module {c} ({', '.join(verilog.port_order(m))});" in VFILE.read_text()


@pytest.mark.parametrize("flags", [[], ["-gspecify"]])
def test_icarus_compiles(flags, tmp_path):
    p = subprocess.run([kit.tool("iverilog"), "-g2012", *flags, "-o", str(tmp_path / "a.vvp"), str(VFILE)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    errors = [ln for ln in p.stderr.splitlines() if "error" in ln.lower() or "sorry" in ln.lower()]
    assert not errors, errors


@pytest.mark.parametrize("flags", ["-lib", "-lib -specify"])
def test_yosys_reads_blackbox_library(flags, tmp_path):
    js = tmp_path / "lib.json"
    p = subprocess.run([kit.tool("yosys"), "-q", "-p", f"read_verilog {flags} {VFILE}; write_json {js}"],
                       capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "warning" not in (p.stdout + p.stderr).lower(), p.stdout + p.stderr
    mods = json.loads(js.read_text())["modules"]
    assert set(mods) == set(verilog.CELLS)
    for name, m in verilog.CELLS.items():
        assert str(mods[name]["attributes"].get("blackbox", "0")).strip("0") != "", name
        ports = mods[name]["ports"]
        assert {p for p, v in ports.items() if v["direction"] == "input"} == set(m.inputs)
        assert {p for p, v in ports.items() if v["direction"] == "output"} == set(m.outputs)


def test_specify_blocks_have_arcs_and_checks():
    txt = VFILE.read_text()
    for name, m in verilog.CELLS.items():
        body = txt.split(f"module {name} (")[1].split("endmodule")[0]
        assert "specify" in body and "endspecify" in body
        if m.kind in ("ff", "scanff", "chain"):
            assert body.count("(posedge CLK =>") == len(m.outputs)
            for p in m.inputs:
                if p != "CLK":
                    assert f"$setuphold (posedge CLK, posedge {p}," in body
                    assert f"$setuphold (posedge CLK, negedge {p}," in body
            assert "$width (posedge CLK" in body and "notifier" in body
        elif m.kind == "latch":
            assert "$setuphold (negedge EN" in body and "$width (posedge EN" in body
        else:
            for i in m.inputs:
                assert f"({i} => X)" in body


@pytest.mark.parametrize("cell", list(verilog.CELLS))
def test_model_implements_function(cell):
    steps = modelcheck.stimulus(cell)
    got = modelcheck.run_icarus(cell, steps, WORK / cell)
    exp = modelcheck.reference(cell, steps)
    assert modelcheck.compare(exp, got) == []
    # and the stimulus is not vacuous: every output is seen at 0 and at 1
    for o in verilog.model(cell).outputs:
        assert {r[o] for r in exp} >= {0, 1}, o


@pytest.mark.parametrize("cell", [c for c, m in verilog.CELLS.items() if m.kind != "buf"
                                  and m.kind not in ("mux", "lut")])
def test_notifier_sets_state_to_x(cell, tmp_path):
    m = verilog.model(cell)
    ck = modelcheck.clock_pin(m)
    ins = list(m.inputs)
    out = "Q0" if m.kind == "chain" else m.outputs[0]
    init = {"SE": 1} if m.kind == "chain" else {}       # the chain loads Q0 only when shifting
    tb = ["`timescale 1ns/10ps", "module tb;", *[f"reg {p} = {init.get(p, 0)};" for p in ins],
          *[f"wire {o};" for o in m.outputs],
          f"{cell} dut ({', '.join(f'.{p}({p})' for p in verilog.port_order(m))});",
          "initial begin", f"#1 {ck} = 1; #1 {ck} = 0; #1 $display(\"A %b\", {out});",
          "#1 dut.notifier = 1'b1; #1 $display(\"B %b\", " + out + "); $finish; end", "endmodule"]
    (tmp_path / "tb.v").write_text("\n".join(tb))
    subprocess.run([kit.tool("iverilog"), "-g2012", "-o", str(tmp_path / "a"), str(tmp_path / "tb.v"),
                    str(VFILE)], check=True)
    r = subprocess.run([kit.tool("vvp"), "-n", str(tmp_path / "a")], capture_output=True, text=True)
    lines = dict(ln.split() for ln in r.stdout.splitlines() if ln[:2] in ("A ", "B "))
    assert lines["A"] == "0" and lines["B"] == "x", r.stdout


# ---------------------------------------------------------------- model vs extracted netlist
def _laid_out_cells() -> list[str]:
    return [c for c in paths.cell_names() if (paths.cell_dir(c) / "layout.py").is_file()]


@pytest.fixture(scope="module")
def extracted():
    """cell -> Magic extraction (with C) of the generated layout, in build/test (not build/CELL,
    which holds only signed-off extractions)."""
    from ucfg import layout
    cache = {}

    def get(cell):
        if cell not in cache:
            gds = Path(layout.build_gds(cell))
            out = WORK / "pex" / f"{cell}.pex.spice"
            pex.run(gds, cell, out=out, work=WORK / "pex" / cell)
            cache[cell] = modelcheck.netlist_file(cell, out)
        return cache[cell]
    return get


@pytest.mark.parametrize("cell", _laid_out_cells())
def test_model_matches_extracted_netlist_tt(cell, extracted):
    net = extracted(cell)
    steps = modelcheck.stimulus(cell)
    model = modelcheck.run_icarus(cell, steps, WORK / cell)
    spice = modelcheck.run_spice(cell, steps, net, "tt", rundir=WORK / "spice" / cell)
    assert modelcheck.compare(model, spice) == []


def test_comparison_sees_a_wrong_model(extracted, tmp_path):
    """The same bench flags a model whose function is wrong: ucf_rbuf_1 an inverter in place of the
    buffer (tests/cases/verilog/rbuf_1_inverts.patch, applied to a copy of the committed models)."""
    cell = "ucf_rbuf_1"
    wrong_v = tmp_path / "views" / "verilog" / "ucfg_cells.v"
    wrong_v.parent.mkdir(parents=True)
    shutil.copy(VFILE, wrong_v)
    p = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i",
                        str(CASES / "rbuf_1_inverts.patch")], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0, f"rbuf_1_inverts.patch no longer applies: {p.stdout}{p.stderr}"
    steps = modelcheck.stimulus(cell)
    wrong = modelcheck.run_icarus(cell, steps, tmp_path / "icarus", vfile=wrong_v)
    assert wrong == [{"X": 1 - s["A"]} for s in steps], "the patched model is not an inverter"
    spice = modelcheck.run_spice(cell, steps, extracted(cell), "tt", rundir=WORK / "spice" / "wrong")
    assert len(modelcheck.compare(wrong, spice)) == len(steps)
