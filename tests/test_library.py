"""ucfg build --all: one failing cell does not stop the others, the summary names it, the exit
code says so; the sign-off cache is keyed by the hash of the inputs."""
from __future__ import annotations

import json

from ucfg import cmd_build, library, paths, spec


def test_failure_isolated_and_summarised(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(paths, "VIEWS", tmp_path / "views")
    (tmp_path / "views" / "lef").mkdir(parents=True)
    seen = []

    def fake_signoff(cell, st):
        seen.append(cell)
        if cell == "bad":
            st.failed.append("signoff")
            st.notes.append("DRC: 3 violations")
            return False
        st.width, st.drc, st.lvs = 1.44, "clean", "match"
        return True

    def fake_char(cell, corners, st):
        for c in corners:
            st.clkq[c] = (100e-12, 120e-12)
            st.energy[c] = {"idle": 1e-15, "a0.1": 2e-15}

    monkeypatch.setattr(library, "signoff", fake_signoff)
    monkeypatch.setattr(library, "characterize", fake_char)
    monkeypatch.setattr(library.verilog, "write", lambda: tmp_path / "v.v")
    import ucfg.datasheet as ds
    monkeypatch.setattr(ds, "write", lambda c: (tmp_path / f"{c}.md", tmp_path / f"{c}.pdf"))
    n = library.build_all(["good", "bad", "good2"], ["tt", "ss"])
    out = capsys.readouterr().out
    assert n == 1 and seen == ["good", "bad", "good2"]
    assert "| bad | - | - | - | - | - | - | - | FAILED: signoff |" in out
    assert "| good | 1.44 | clean | match | 100/120 | 100/120 | 1.00/2.00 | 1.00/2.00 | ok |" in out
    assert "bad: DRC: 3 violations" in out


def test_exit_code_nonzero_when_a_cell_fails(monkeypatch):
    monkeypatch.setattr(library, "build_all", lambda cells, corners: 1)
    monkeypatch.setattr("ucfg.flow.check_environment", lambda: None)
    args = cmd_build.argparse.Namespace(cells=[], all=True, corner="tt")
    assert cmd_build.run(args) == 1


def test_signoff_cache_keyed_by_inputs(monkeypatch, tmp_path):
    cell = "ucf_s2cff_1"
    for a in ("BUILD", "VIEWS", "REPORTS"):
        monkeypatch.setattr(paths, a, tmp_path / a.lower())
    d = paths.build_dir(cell)
    for p in (paths.gds(cell), paths.pex(cell), paths.VIEWS / "lef" / f"{cell}.lef",
              paths.REPORTS / f"{cell}.md"):
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text("x")
    digest = library._files_digest(library.signoff_inputs(cell))
    (d / "signoff.json").write_text(json.dumps({"digest": digest, "clean": True, "width": 11.52,
                                                "drc": "clean", "lvs": "match"}))
    calls = []
    monkeypatch.setattr(library.flow, "build", lambda c: calls.append(c))
    st = library.CellStatus(cell)
    assert library.signoff(cell, st) and st.cached and calls == []
    # any input file changing (here: the cell's CDL as seen by the hash) invalidates the cache
    monkeypatch.setattr(library, "signoff_inputs", lambda c: [paths.gds(cell)])
    assert library._cached_signoff(cell, library._files_digest(library.signoff_inputs(cell))) is None


def test_characterize_a_combinational_cell():
    """`ucfg build --all` characterizes every kind of cell: a combinational one has no clock, so its
    slowest data arc is measured (make cells failed on every mux and buffer when it asked for CLK)."""
    from conftest import extracted
    cell = "ucf_rbuf_1"
    extracted(cell)
    st = library.CellStatus(cell)
    library.characterize(cell, ["tt"], st)
    assert not st.failed, st.notes
    rise, fall = st.clkq["tt"]
    lo, hi = spec.limit("char.buf_delay_min_ps") * 1e-12, spec.limit("char.comb_delay_max_ps") * 1e-12
    assert lo < rise < hi and lo < fall < hi
