"""House rules of the product code: ngspice runs one thread, citations name a title and a section,
and a wall-clock hang guard that fires says so in one line and is never read as a verdict.

The one-thread checks ask the files the code writes and ngspice itself; the citation check greps every
tracked text file; the hang guards fire on tiny stand-ins (a deck that sleeps, a Magic run, a prober
whose run hangs) with the guard taken small from the spec in memory.
"""
from __future__ import annotations

import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from ucfg import devices, kit, paths, sim, spec
from ucfg.char import timing as TM
from ucfg.char.spec import cond
from ucfg.util import HangGuard, hang_guard

SELF = Path(__file__).resolve()
NUM_THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*(\S+)", re.M | re.I)
ONE_LINE_GUARD = re.compile(r"^[^\n]*: hang guard stopped a hung process after (\S+) s\b[^\n]*; this is not a verdict$")


# ---------------------------------------------------------------- one ngspice thread
def test_session_spiceinit_sets_one_thread():
    """A Session's .spiceinit is the kit's, lines unchanged, with num_threads=1 as its only thread
    setting; the running ngspice holds 1, and its OpenMP is held to one thread too."""
    s = sim.Session("tt")
    try:
        text = (s.dir / ".spiceinit").read_text()
        kit_lines = kit.spiceinit().read_text().splitlines()
        assert text.splitlines()[:len(kit_lines)] == kit_lines
        assert NUM_THREADS.findall(text) == ["1"]
        assert text.count("num_threads") == 1
        out, _ = s.exchange(["echo house-threads=$num_threads"], sim.guard_s())
        assert re.search(r"^house-threads=1\s*$", out, re.M), out
        env = Path(f"/proc/{s.proc.pid}/environ").read_bytes().split(b"\0")
        assert b"OMP_NUM_THREADS=1" in env
    finally:
        s.close()


def _demo_flow():
    f = paths.REPO / "demo" / "flow.py"
    mod_spec = importlib.util.spec_from_file_location("demo_flow_house", f)
    mod = importlib.util.module_from_spec(mod_spec)
    mod_spec.loader.exec_module(mod)
    return mod


def test_demo_deck_and_spiceinit_one_thread(tmp_path, monkeypatch):
    """demo/flow.py's ngspice deck sets num_threads=1 and nothing else; run_ngspice writes the kit's
    .spiceinit with num_threads=1 beside it, and the run reports 1 thread."""
    flow = _demo_flow()
    monkeypatch.setattr(flow, "OUT", tmp_path)
    (tmp_path / "pex").mkdir()
    (tmp_path / "pex" / "house_tile.pex.spice").write_text(
        ".subckt house_tile CCLK X VDD VSS\nR1 CCLK X 1k\n.ends house_tile\n")
    f = flow.deck("house_tile", {"CCLK": "DC 0"}, 0.2, ["echo house-threads=$num_threads"], "house")
    text = f.read_text()
    assert re.findall(r"num_threads\s*=\s*(\S+)", text) == ["1"], text
    assert NUM_THREADS.findall(text) == ["1"]
    log = flow.run_ngspice(f)
    init = (f.parent / ".spiceinit").read_text()
    assert init.splitlines()[:len(kit.spiceinit().read_text().splitlines())] == kit.spiceinit().read_text().splitlines()
    assert NUM_THREADS.findall(init) == ["1"]
    assert re.search(r"^house-threads=1\s*$", log, re.M), log[-2000:]


# ---------------------------------------------------------------- tracked text files
RULES = {
    "an ngspice thread count other than 1": re.compile(r"num_threads\s*=\s*(?!1\b)\d+"),
    "a citation by seed number": re.compile(r"\bseed[ ]0\d*\b", re.I),   # [ ]: this line is no citation
    "a citation by the S2CFF notes' file name": re.compile(r"s2cff-notes"),
    "a citation by the kit recipes' file name": re.compile(r"kit-recipes"),
    "a citation by a reference's file name": re.compile(r"references/\S*\.txt"),
}


def _tracked_text_files():
    out = subprocess.run(["git", "ls-files", "-z"], cwd=paths.REPO, capture_output=True, check=True).stdout
    for name in out.decode().split("\0"):
        p = paths.REPO / name
        if not name or not p.is_file() or p.resolve() == SELF:
            continue
        data = p.read_bytes()
        if b"\0" in data:
            continue
        yield name, data.decode("utf-8", errors="replace")


def test_no_thread_count_or_file_name_citation_in_tracked_files():
    """No tracked text file sets another ngspice thread count or cites a reference by a seed number
    or a file name (references are cited by title and section)."""
    files = list(_tracked_text_files())
    assert len(files) > 50 and any(n == "ucfg/sim.py" for n, _ in files)
    hits = []
    for name, text in files:
        for what, rx in RULES.items():
            for m in rx.finditer(text):
                line = text.count("\n", 0, m.start()) + 1
                hits.append(f"{name}:{line}: {what}: {text.splitlines()[line - 1].strip()[:120]}")
    assert not hits, "\n".join(hits)


# ---------------------------------------------------------------- hang guards
@pytest.fixture
def small_guards(monkeypatch):
    """The [guard] values of the spec in memory, made small (spec/limits.toml is not touched)."""
    monkeypatch.delenv("UCFG_SIM_GUARD", raising=False)
    monkeypatch.delenv("UCFG_SIM_TIMEOUT", raising=False)
    g = spec.spec().limits["guard"]
    monkeypatch.setitem(g, "ngspice_deck_s", 1)
    monkeypatch.setitem(g, "magic_device_s", 0.01)
    yield g
    sim.close_sessions()


def _one_line_guard(e, seconds):
    msg = str(e)
    assert isinstance(e, HangGuard), msg
    m = ONE_LINE_GUARD.match(msg)
    assert m and float(m.group(1)) == seconds, msg
    return msg


def test_hang_guard_on_a_deck_that_sleeps(tmp_path, small_guards):
    deck = "* house: a deck that hangs\n.control\nshell sleep 4\n.endc\n.end\n"
    with pytest.raises(HangGuard) as e:
        sim.run_deck(deck, tmp_path / "hang", "house-hang", "tt")
    msg = _one_line_guard(e.value, 1)
    assert "house-hang" in msg and "ngspice_deck_s" in msg


def test_hang_guard_on_a_loaded_circuit_that_sleeps(tmp_path, small_guards):
    deck = "* house: a loaded circuit\nV1 a 0 1\nR1 a 0 1k\n.end\n"
    with pytest.raises(HangGuard) as e:
        with sim.loaded(deck, tmp_path / "loaded", "house-loaded", "tt") as h:
            h.run([], [], tran="shell sleep 4")
    _one_line_guard(e.value, 1)
    assert "hang guard" in (tmp_path / "loaded" / "ngspice.log").read_text()


def test_hang_guard_on_magic(tmp_path, small_guards, monkeypatch):
    monkeypatch.setattr(devices, "CACHE", tmp_path)
    with pytest.raises(HangGuard) as e:
        devices.generate([devices.Device("sg13_lv_nmos", 0.74)])
    assert "magic_device_s" in _one_line_guard(e.value, 0.01)


def test_a_hang_is_not_read_as_a_failing_probe(tmp_path, monkeypatch):
    """A bisection whose first probe hangs stops with the guard's message at once: it neither widens
    its bracket (as after a failing probe) nor caches a value."""
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    runs = []

    class Hung(TM._Prober):
        def __init__(self):
            self.net = sim.Netlist("house", "sch", "house", (), "* house")
            self.cnd, self.bench, self.tag, self.part, self.deck = cond("tt"), "house", "", "k", "* deck"

        def run(self, *a):
            runs.append(a)
            raise hang_guard("stand-in probe", 1)
    with pytest.raises(HangGuard) as e:
        Hung().point(("k", 1e-11, 1e-11), 0.0, 1e-9, lambda x, ctx: ("body", [], 1e-9),
                     lambda m, top: None, lambda m, ctx: True)
    _one_line_guard(e.value, 1)
    assert len(runs) == 1
    assert not list(tmp_path.rglob("result.json"))


def test_sim_guard_is_chosen_by_name_from_the_spec(monkeypatch):
    monkeypatch.delenv("UCFG_SIM_TIMEOUT", raising=False)
    monkeypatch.delenv("UCFG_SIM_GUARD", raising=False)
    assert sim.guard_s() == spec.limit("guard.ngspice_deck_s")
    monkeypatch.setenv("UCFG_SIM_GUARD", "long")
    assert sim.guard_s() == spec.limit("guard.ngspice_deck_long_s")
    monkeypatch.setenv("UCFG_SIM_GUARD", "nonsense")
    with pytest.raises(kit.KitError, match="UCFG_SIM_GUARD=nonsense"):
        sim.guard_s()
    monkeypatch.delenv("UCFG_SIM_GUARD")
    monkeypatch.setenv("UCFG_SIM_TIMEOUT", "7200")      # seconds outside the spec are refused, not used
    with pytest.raises(kit.KitError, match="UCFG_SIM_TIMEOUT"):
        sim.guard_s()
