"""Progress lines of long runs: the cell (k of N) carried into worker threads, the point (n of N)
with an estimate of what is left, one set of units, and a heartbeat only after a silence."""
from ucfg import sim
from ucfg.char import progress as P


def test_a_liberty_run_leaves_no_cell_index_behind(monkeypatch, tmp_path):
    """liberty.write sets the cell index for its cells only: a one-cell run (no worker thread) must
    not leave it in the caller's context, or every later line would name a cell k of N."""
    from ucfg.char import liberty
    monkeypatch.setattr(liberty, "_timed", lambda *a, **k: (_ for _ in ()).throw(RuntimeError("stop")))
    monkeypatch.setattr(liberty, "inputs_key", lambda *a, **k: "0")
    monkeypatch.setattr(sim, "dut_netlist", lambda *a, **k: None)
    assert P.CELL.get() is None
    try:
        liberty.write("tt", ["ucf_rbuf_1"], tmp_path)
    except RuntimeError:
        pass
    assert P.CELL.get() is None


def test_cell_index_reaches_worker_threads(capsys):
    def one(c):
        P.CELL.set((["a", "b", "c"].index(c) + 1, 3))
        sim.pmap(lambda k: P.line(c, "tt", "step", f"part {k}"), [1, 2])   # nested, as corners > cells > parts
    sim.pmap(one, ["a", "b", "c"])
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 6
    for c, k in (("a", 1), ("b", 2), ("c", 3)):
        assert sum(f"[char] {c} (cell {k} of 3) tt step: part" in ln for ln in out) == 2


def test_series_counts_points_and_estimates_what_is_left(capsys, monkeypatch):
    now = [100.0]
    monkeypatch.setattr(P.time, "monotonic", lambda: now[0])
    s = P.Series("ucf_x", "ss", "setup_rise", 5)
    s.point(f"data slew {P.ps(18.6e-12)}, clock slew {P.ps(2.5074e-9)}")
    now[0] += 600            # the first point waited for the corner's session: not a rate
    s.finished()
    s.point("next")
    now[0] += 30
    s.finished()
    s.point("third")
    out = capsys.readouterr().out.splitlines()
    assert out[0] == ("[char] ucf_x ss setup_rise: point 1 of 5 (data slew 19 ps, clock slew 2507 ps); "
                      "0 done, time left not known yet")
    assert out[1].endswith("point 2 of 5 (next); 1 done, time left not known yet")
    assert out[2].endswith("point 3 of 5 (third); 2 done, about 2 min left")     # 30 s a point, 3 to go


def test_heartbeat_only_after_a_silence(capsys, monkeypatch):
    hb = P.heartbeat_s()
    monkeypatch.setattr(P, "silent_for", lambda: hb - 1)
    P.heartbeat("ucf_x", "tt", "hold_fall", "probe 3 at margin 12 ps")
    assert capsys.readouterr().out == ""
    monkeypatch.setattr(P, "silent_for", lambda: hb)
    P.heartbeat("ucf_x", "tt", "hold_fall", "probe 3 at margin 12 ps")
    assert capsys.readouterr().out.strip() == "[char] ucf_x tt hold_fall: probe 3 at margin 12 ps (still running)"
