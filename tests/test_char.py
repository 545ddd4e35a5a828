"""Short tt checks of each characterization command on ucf_s2cff_1 (its extracted netlist).

Assertions are on waveforms ngspice produced in this test, or on physical ordering, never on a
number the characterizer wrote into a file. Limits and tolerances come from spec/limits.toml; the
made-up inputs (an ngspice log, a deck body, a damage script) are committed in tests/cases/char/.
"""
import re
import shutil
import subprocess

import pytest
from conftest import extracted

from ucfg import kit, paths, sim
from ucfg import spec as S
from ucfg.char import bench as B
from ucfg.char import drift, energy as E, liberty, timing as TM
from ucfg.char.report import energy
from ucfg.char.spec import cond, spec
from ucfg.char.timing_cmd import char

CELL = "ucf_s2cff_1"
SLEW, LOAD = 18.6e-12, 1e-15
CASES = paths.REPO / "tests" / "cases" / "char"
PS = 1e-12
# a waveform read as logic values, delays taken at 50 % (spec/limits.toml [wave])
HI, LO, MID, AT = (S.limit(f"wave.{k}_rel") for k in ("high", "low", "decide", "delay_at"))
PUSHOUT = S.limit("setup.pushout_rel")      # setup: clock-to-Q (D->Q) pushed out by at most this fraction
GLITCH = S.limit("setup.glitch_rel")        # hold: Q glitches by at most this fraction of VDD
PASS, FAIL = (S.limit(f"char.constraint_{k}_ps") * PS for k in ("pass", "fail"))
LEAK_MAX = S.limit("char.leakage_max_nw") * 1e-9      # W


def _wave_run(tmp_path, name, clk, d, t_stop):
    """One copy, ideal sources, waveform written by ngspice; returns (t, clk, d, q)."""
    net, sp, cnd = sim.dut_netlist(CELL), spec(CELL), cond("tt")
    body = [B.ff_copy(0, net, sp, cnd, clk, d, LOAD, name)]
    ctl = ".control\nset wr_singlescale\nrun\nwrdata w.txt v(clk0) v(d0) v(q0)\n.endc"
    sim.run_deck(B.deck(name, net, cnd, body, [], t_stop, control=ctl), tmp_path / name, name, "tt")
    cols = [list(map(float, l.split())) for l in open(tmp_path / name / "w.txt") if l.strip()[:1].isdigit()]
    return [list(c) for c in zip(*cols)]


def _cross(t, y, lvl, t0, rising):
    for k in range(1, len(t)):
        if t[k] > t0 and ((y[k - 1] < lvl <= y[k]) if rising else (y[k - 1] > lvl >= y[k])):
            return t[k - 1] + (lvl - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])
    return None


@pytest.fixture(scope="module", autouse=True)
def _extracted():
    """Every check here runs on the extraction, generated first in a clean checkout."""
    extracted(CELL)


def test_netlist_is_extraction():
    net = sim.dut_netlist(CELL)
    assert net.kind == "pex"
    assert {"D", "CLK", "Q", "VDD", "VSS"} <= {p.upper() for p in net.ports}


def test_function_and_clk_q_from_waveform(tmp_path):
    v = 1.2
    clk = B.Wave(0)
    for k in range(3):
        clk.edge(1e-9 + 2e-9 * k, v, SLEW).edge(2e-9 + 2e-9 * k, 0, SLEW)
    # D: 1 captured at 3 ns, toggles while CLK high (3.3-3.6 ns) and low (4.05-4.25 ns), 0 captured
    # at 5 ns with D settled 750 ps before (far outside the setup window)
    d = (B.Wave(0).edge(2.5e-9, v, SLEW).edge(3.3e-9, 0, SLEW).edge(3.6e-9, v, SLEW)
         .edge(4.05e-9, 0, SLEW).edge(4.15e-9, v, SLEW).edge(4.25e-9, 0, SLEW))
    t, c, dd, q = _wave_run(tmp_path, "func", clk, d, 6.5e-9)
    at = lambda x: q[min(range(len(t)), key=lambda k: abs(t[k] - x))]
    assert at(2.9e-9) < LO * v                            # first edge captured 0
    assert min(y for x, y in zip(t, q) if 3.4e-9 < x < 4.95e-9) > HI * v    # holds 1 through toggles
    assert at(6.4e-9) < LO * v                            # captured 0
    rise = _cross(t, q, AT * v, 3e-9, True) - _cross(t, c, AT * v, 2.9e-9, True)
    fall = _cross(t, q, AT * v, 5e-9, False) - _cross(t, c, AT * v, 4.9e-9, True)
    r = char(CELL, ["clk_q"], slew=SLEW, load=LOAD)["clk_q"]
    tol = S.limit("char.clk_q_vs_wave_ps") * PS
    assert abs(r["rise"] - rise) < tol and abs(r["fall"] - fall) < tol
    lo, hi = S.limit("char.clk_q_min_ps") * PS, S.limit("char.clk_q_max_ps") * PS
    assert lo < rise < hi and lo < fall < hi


def test_setup_from_waveform(tmp_path):
    s = char(CELL, ["setup"], slew=SLEW, load=LOAD)
    v = 1.2
    for name, margin, ok in (("pass", s["setup_rise"] + PASS, True), ("fail", s["setup_rise"] - FAIL, False)):
        clk = B.Wave(0).edge(0.5e-9, v, SLEW).edge(2e-9, 0, SLEW).edge(3.5e-9, v, SLEW)
        d = B.Wave(0).edge(3.5e-9 - margin, v, SLEW)
        t, c, dd, q = _wave_run(tmp_path, "setup" + name, clk, d, 4.5e-9)
        tq = _cross(t, q, AT * v, 3.4e-9, True)
        if ok:   # Q switches
            assert tq is not None and q[-1] > HI * v
        else:    # Q lost, or pushed out past the setup criterion
            ref = char(CELL, ["clk_q"], slew=SLEW, load=LOAD)["clk_q"]["rise"]
            assert tq is None or q[-1] < MID * v or tq - 3.5e-9 > (1 + PUSHOUT) * ref


def test_energy_ordering():
    r = energy(CELL)     # 20 cycles: D changes twice, so 1 is stored for half the window (see below)
    assert r["a1"]["cell"] > r["a0.1"]["cell"] > 0
    assert r["idle0"]["clk"] > 0 and r["idle1"]["clk"] > 0      # the CLK pin costs the driver
    assert 0 < r["leak_hold_per_bit"] < LEAK_MAX
    # the S2CFF's clock energy depends on the stored value (net2 toggles every cycle with Q=0):
    # an alpha-0.1 pattern stores 1 for half its cycles, so it may lie below clock-only with D=0,
    # but never below the mean of the two clock-only cases
    idle_mean = (r["idle0"]["total"] + r["idle1"]["total"]) / 2
    assert r["a0.1"]["total"] > idle_mean


def test_setup_drift_short():
    """A coarse (12 ps) thesis drift: both runs see Q fail and then pass (the boundary is inside the
    sweep), Q is correct before it is fast, and setup and hold find one capture boundary from its two
    sides (setup margin = -hold margin, within char.drift_agree_steps steps)."""
    step = 12e-12
    r = drift.drift(CELL, fclk=500e6, step=step)
    for d in ("rise", "fall"):
        s, h = r["setup"][d], r["hold"][d]
        assert "note" not in s and "note" not in h, (s, h)
        assert s["capture"] is not None and s["pushout10"] is not None
        # Q correct before it is also fast
        assert s["capture"] <= s["pushout10"] + S.limit("char.drift_order_steps") * step
        assert abs(s["capture"] + h["capture"]) <= S.limit("char.drift_agree_steps") * step, \
            (s["capture"], h["capture"])


def test_setup_drift_coarse_then_fine_equals_one_sweep():
    """The drift swept coarsely and then finely around the boundaries it found gives the boundaries of
    one fine sweep over the whole range (200 MHz, 3 ps fine, 9 ps coarse), within the drift's own
    agreement (char.drift_agree_steps): a test's outcome near a boundary depends on the tests before it
    by about a ps (ucf_s2cff_1 hold, D rise: -42.3 ps passes a window's fourth test and -41.3 ps fails
    the whole sweep's fortieth). ucf_cfgff_1 at 100 MHz and 0.5 ps: all ten figures equal."""
    step = 3e-12
    two = drift.drift(CELL, fclk=200e6, step=step, coarse=9e-12)
    one = drift.drift(CELL, fclk=200e6, step=step, coarse=None)
    assert two["coarse"] == 9e-12 and one["coarse"] is None
    for mode, keys in (("setup", ("capture", "pushout10")), ("hold", ("capture", "glitch10"))):
        for d in ("rise", "fall"):
            for k in keys:
                a, b = two[mode][d][k], one[mode][d][k]
                assert a is not None and b is not None
                assert abs(a - b) <= S.limit("char.drift_agree_steps") * step * (1 + 1e-6), (mode, d, k, a, b)


def test_drift_windows_join_overlaps_in_either_order():
    """A fine window reaches one coarse step and a guard below each boundary and a guard above it;
    a direction's overlapping windows are one window, whichever boundary is the larger."""
    ps = 1e-12
    g = drift.GUARD
    for cap, push in ((100 * ps, 102 * ps), (102 * ps, 100 * ps)):
        w = drift._windows({"rise": {"capture": cap, "pushout10": push, "first_margin": 0, "tests": 9}}, 4 * ps)
        assert len(w) == 1 and w[0][0] == "rise"
        assert abs(w[0][1] - (100 * ps - 4 * ps - g)) < 1e-18 and abs(w[0][2] - (102 * ps + g)) < 1e-18
    w = drift._windows({"fall": {"capture": 100 * ps, "glitch10": 200 * ps}}, 4 * ps)
    assert sorted(x[1] for x in w) == [100 * ps - 4 * ps - g, 200 * ps - 4 * ps - g]
    assert drift._windows({"rise": {"capture": None, "pushout10": None}}, 4 * ps) == []


def test_storage_node_is_found_through_the_output_inverters_or_not_at_all():
    """bench.storage_ics on hand netlists: Q behind two inverters of a latch loop gets its .ic on the
    loop node (inverted twice: the same level); Q driven by the loop itself on Q's own node; a driver
    inside a subcircuit instance, or a walk that ends on an input, gives None (the bench then clocks
    the state in); two outputs that ask for opposite levels of one node give None."""
    nmos, pmos = kit.DEVICES
    inv = lambda n, a, y: (f"XP{n} {y} {a} VDD VDD {pmos} w=0.42u l=0.13u\n"
                           f"XN{n} {y} {a} VSS VSS {nmos} w=0.42u l=0.13u\n")
    nand_like = (f"XP9 S CLK VDD VDD {pmos} w=0.42u l=0.13u\nXP8 S R VDD VDD {pmos} w=0.42u l=0.13u\n"
                 f"XN9 S CLK m VSS {nmos} w=0.42u l=0.13u\nXN8 m R VSS VSS {nmos} w=0.42u l=0.13u\n")
    sp = spec("ucf_s2cff_1")

    def net(body, ports="D CLK Q VDD VSS"):
        return sim.Netlist("t", "sch", "t", tuple(ports.split()), f".subckt t {ports}\n{body}.ends t\n")
    two = net(nand_like + inv(1, "S", "R") + inv(2, "S", "QF") + inv(3, "QF", "Q"))
    assert B.storage_ics(two, sp, 0, {"Q": 1}, 1.2) == [".ic v(x0.S)=1.2"]
    assert B.storage_ics(two, sp, 3, {"Q": 0}, 1.2) == [".ic v(x3.S)=0"]
    own = net(f"XP9 Q CLK VDD VDD {pmos} w=0.42u l=0.13u\nXN9 Q D VSS VSS {nmos} w=0.42u l=0.13u\n")
    assert B.storage_ics(own, sp, 0, {"Q": 1}, 1.2) == [".ic v(q0)=1.2"]
    assert B.storage_ics(net("XB1 S CLK QF VDD VSS sub\n" + inv(3, "QF", "Q")), sp, 0, {"Q": 1}, 1.2) is None
    assert B.storage_ics(net(inv(3, "D", "Q")), sp, 0, {"Q": 1}, 1.2) is None
    both = net(nand_like + inv(1, "S", "R") + inv(3, "S", "Q") + inv(4, "S", "QF"), "D CLK Q QF VDD VSS")
    assert B.storage_ics(both, sp, 0, {"Q": 1, "QF": 1}, 1.2) == [".ic v(x0.S)=0"]
    assert B.storage_ics(both, sp, 0, {"Q": 1, "QF": 0}, 1.2) is None


def test_bad_input():
    vmin, vmax = S.limit("char.vdd_min_v"), S.limit("char.vdd_max_v")
    for v in (2.0, vmax + 0.01, vmin - 0.01):
        with pytest.raises(kit.KitError, match="outside"):
            cond("tt", v)
    assert cond("tt", vmin).vdd == vmin and cond("tt", vmax).vdd == vmax     # the range's ends are in it
    with pytest.raises(kit.KitError, match="unknown arc"):
        char(CELL, ["clk_z"])
    with pytest.raises(kit.KitError, match="unknown corner"):
        cond("xx")
    with pytest.raises(kit.KitError, match="step"):
        drift.drift(CELL, fclk=1e9, step=2e-9)


@pytest.fixture(scope="module")
def quick_lib(tmp_path_factory):
    out = tmp_path_factory.mktemp("lib")
    # a flop, a latch and a combinational cell (each kind of Liberty group), when built
    extra = ["ucf_cfglat_1", "ucf_rmux2_1"]
    for c in (CELL, *extra):
        extracted(c)
    return liberty.write("tt", [CELL, *extra], out, quick=True)


def test_liberty_point_matches_fresh_run(quick_lib):
    text = open(quick_lib).read()
    cellblk = text[text.index(f"cell ({CELL})"):]
    m = re.search(r"cell_rise \(\w+\) \{.*?values \( \\\s*\"([^\"]+)\"", cellblk, re.S)
    lib_first = float(m.group(1).split(",")[0]) * 1e-9       # (slew 0.0186 ns, load 0.001 pF)
    # a fresh one-copy deck (different text, so not a cache hit)
    net, sp, cnd = sim.dut_netlist(CELL), spec(CELL), cond("tt")
    fresh = TM._clk_q_deck(net, sp, cnd, [(SLEW, LOAD)], 18.6e-12, "-fresh")[0]["rise"]
    assert abs(lib_first - fresh) < S.limit("char.lib_vs_fresh_ps") * PS


def test_sta_reads_liberty_with_kit(quick_lib, tmp_path):
    if not shutil.which("sta"):
        pytest.fail("OpenSTA 'sta' is not on PATH")
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {kit.stdcell_lib('tt')}\nread_liberty {quick_lib}\n"
                   f"report_lib_cell {kit.CORNERS['tt'].liberty}/{CELL}\nexit\n")
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    log = p.stdout + p.stderr
    assert p.returncode == 0 and "Warning" not in log and "Error" not in log, log
    assert "setup" in log and "hold" in log and "width" in log


def test_comb_arcs_from_waveform_order():
    """rmux2: every data arc switches X with the right sense; select pins have a capacitance."""
    c = "ucf_rmux2_1"
    extracted(c)
    from ucfg.char.energy import comb_static
    net, sp, cnd = sim.dut_netlist(c), spec(c), cond("tt")
    arcs = TM.comb(net, sp, cnd, [(SLEW, LOAD)])
    lo, hi = S.limit("char.comb_delay_min_ps") * PS, S.limit("char.comb_delay_max_ps") * PS
    cmin = S.limit("char.pin_cap_min_ff") * 1e-15
    for a in sp.arcs:
        p = arcs[a.pin][0]
        assert lo < p["rise"] < hi and lo < p["fall"] < hi
        assert p["c_in_rise"] > cmin
    st = comb_static(net, sp, cnd)
    assert all(st["caps"][s] > cmin for s in sp.static)
    assert all(0 < w < LEAK_MAX for w in st["leak"].values())


def test_latch_setup_hold_short(tmp_path):
    """cfglat_1: the bisected setup (D rising) and hold (D falling) against EN falling, checked on
    waveforms char.constraint_pass_ps (3 ps) on the passing side and char.constraint_fail_ps (40 ps)
    on the failing side. (setup_rise + hold_fall may be
    negative: the falling D->Q path is slow (192 ps), so D may fall a little before EN closes
    without Q moving by 10 %, while setup is judged by D->Q push-out; the criteria differ.)"""
    c = "ucf_cfglat_1"
    extracted(c)
    r = char(c, ["clk_q", "setup", "hold"], slew=SLEW, load=LOAD)
    assert r["clk_q"]["rise"] > 0 and r["clk_q"]["fall"] > 0
    net, sp, cnd = sim.dut_netlist(c), spec(c), cond("tt")
    v, e1, tend = cnd.vdd, 2.0e-9, 4.0e-9

    def run(name, d):
        en = B.Wave(v).edge(e1, 0, SLEW)
        body = [B.ff_copy(0, net, sp, cnd, en, d, TM.CLOAD, name)]
        ctl = ".control\nset wr_singlescale\nrun\nwrdata w.txt v(clk0) v(d0) v(q0)\n.endc"
        sim.run_deck(B.deck(name, net, cnd, body, [], tend, control=ctl), tmp_path / name, name, "tt")
        cols = [list(map(float, ln.split())) for ln in open(tmp_path / name / "w.txt") if ln.strip()[:1].isdigit()]
        return [list(x) for x in zip(*cols)]

    def dq(t, d, q):
        return _cross(t, q, AT * v, 0.1e-9, True) - _cross(t, d, AT * v, 0.1e-9, True)
    # setup, D rising: settled D->Q with D far before the edge; PASS before the setup Q ends 1 within
    # the push-out; FAIL later than the setup, Q is lost or pushed out
    t, _, d, q = run("ref", B.Wave(0).edge(e1 - 1e-9, v, SLEW))
    ref = dq(t, d, q)
    t, _, d, q = run("su_pass", B.Wave(0).edge(e1 - r["setup_rise"] - PASS, v, SLEW))
    assert q[-1] > HI * v and dq(t, d, q) <= (1 + PUSHOUT) * ref
    t, _, d, q = run("su_fail", B.Wave(0).edge(e1 - r["setup_rise"] + FAIL, v, SLEW))
    assert q[-1] < MID * v or _cross(t, q, AT * v, 0.1e-9, True) is None or dq(t, d, q) > (1 + PUSHOUT) * ref
    # hold, D falling: 1 stored; D falls PASS after the hold: Q stays within the glitch limit of VDD
    # after EN closes; D falls FAIL earlier than the hold: Q lost or a glitch beyond it
    after = lambda t, q: min(y for x, y in zip(t, q) if x > e1)
    t, _, d, q = run("ho_pass", B.Wave(v).edge(e1 + r["hold_fall"] + PASS, 0, SLEW))
    assert after(t, q) > (1 - GLITCH) * v
    t, _, d, q = run("ho_fail", B.Wave(v).edge(e1 + r["hold_fall"] - FAIL, 0, SLEW))
    assert after(t, q) < (1 - GLITCH) * v


def test_one_ngspice_session_per_corner(monkeypatch, tmp_path):
    """Decks of one corner run in one ngspice process (sourced one after the other), and a loaded
    circuit can be re-run with altered sources in that same process."""
    sim.close_sessions()
    made = []
    orig = sim.Session.__init__

    def counting(self, corner):
        made.append(corner)
        orig(self, corner)
    monkeypatch.setattr(sim.Session, "__init__", counting)
    net, sp, cnd = sim.dut_netlist(CELL), spec(CELL), cond("tt")
    pids = []
    for k, margin in enumerate((300e-12, 150e-12)):
        b, m, _, te = TM._constraint_copy(0, net, sp, cnd, "setup_rise", SLEW, SLEW, margin, None)
        sim.run_deck(B.deck(f"session {k}", net, cnd, [b], m, te + 0.06e-9), tmp_path / f"d{k}", "session", "tt", ["dl0"])
        pids.append(sim._SESSIONS["tt"].proc.pid)
    b, m, _, te = TM._constraint_copy(0, net, sp, cnd, "setup_rise", SLEW, SLEW, 300e-12, None)
    with sim.loaded(B.deck("loaded", net, cnd, [b], [], te), tmp_path / "l", "session", "tt") as h:
        r1 = h.run([TM._alter(b, "V0d")], m, tran=f"tran 2p {te + 0.06e-9:.6g} 0 20p")
        b2 = TM._constraint_copy(0, net, sp, cnd, "setup_rise", SLEW, SLEW, -300e-12, None)[0]
        r2 = h.run([TM._alter(b2, "V0d")], m, tran=f"tran 2p {te + 0.06e-9:.6g} 0 20p")
        pids.append(h.s.proc.pid)
    assert made == ["tt"] and len(set(pids)) == 1
    assert r1["qe0"] > HI * cnd.vdd and r2["qe0"] < LO * cnd.vdd     # D after the edge: not captured


def test_stall_only_at_the_stop_time_is_accepted():
    """A 'Timestep too small' exactly at a probe's stop time leaves every measured point simulated
    (the measurement windows end before it); one before the stop time stays an error. The log is
    tests/cases/char/ngspice_stall_at_stop.out (the stall at t = 5.9795e-08 s)."""
    log = (CASES / "ngspice_stall_at_stop.out").read_text()
    assert "Timestep too small; time = 5.9795e-08" in log
    assert sim._BAD.search(sim._reached_stop(log, 5.9795e-08)) is None
    assert sim.parse_meas(sim._reached_stop(log, 5.9795e-08))["qe0"] == pytest.approx(1.405346e-06)
    assert sim._BAD.search(sim._reached_stop(log, 6.5e-08)) is not None
    assert sim._BAD.search(sim._reached_stop(log, None)) is not None


def test_a_deck_that_missed_a_measurement_is_not_run_again(monkeypatch, tmp_path):
    """A deterministic deck whose transition falls outside its window fails the same way every time:
    the second call raises the recorded error at once (no ngspice run), so a stretched retry is quick.
    The deck's body and measurement: tests/cases/char/no_crossing.sp."""
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    net, cnd = sim.dut_netlist(CELL), cond("tt")
    lines = (CASES / "no_crossing.sp").read_text().splitlines()
    meas = [ln for ln in lines if ln.startswith(".meas")]
    assert meas == [".meas tran tx WHEN v(x)=0.6 RISE=1"]
    deck = B.deck("no crossing", net, cnd, ["\n".join(ln for ln in lines if ln not in meas)], meas, 1e-10)
    errors = []
    for _ in range(2):
        before = sum(sim.DECKS.values())
        with pytest.raises(kit.KitError, match="measurement") as e:
            sim.cached_run(CELL, "tt", net, "missing", deck, ["tx"])
        errors.append((str(e.value), sum(sim.DECKS.values()) - before))
    assert errors[0][1] == 1 and errors[1] == (errors[0][0], 0)


def test_liberty_group_is_kept_only_while_its_inputs_are_unchanged(monkeypatch, tmp_path):
    """A full-grid group records the key of what it was made from; a rerun with the same inputs keeps
    it without a simulation, and a group whose key differs is characterized again."""
    cell = "ucf_rbuf_1"
    extracted(cell)
    dest = liberty.write("tt", [cell], tmp_path)
    first = open(dest).read()
    key = liberty.inputs_key(cell, "tt")
    assert f"/* ucfg inputs {key}: pex netlist {sim.dut_netlist(cell).digest}" in first
    assert key != liberty.inputs_key(cell, "tt", kind="sch") != liberty.inputs_key(cell, "ss")

    def no_sim(*a, **k):
        raise AssertionError("characterized although the inputs are unchanged")
    monkeypatch.setattr(liberty, "characterize", no_sim)
    liberty.write("tt", [cell], tmp_path)
    assert open(dest).read() == first
    # the group's key damaged by a committed script; the check that it changed the key, and only the
    # key, keeps a changed file format from making the damage a no-op
    damaged = subprocess.run(["sed", "-f", str(CASES / "zero_inputs_key.sed"), str(dest)],
                             capture_output=True, text=True, check=True).stdout
    assert damaged != first and damaged == first.replace(key, "0" * 16), "zero_inputs_key.sed did not apply"
    open(dest, "w").write(damaged)
    with pytest.raises(AssertionError, match="characterized although"):
        liberty.write("tt", [cell], tmp_path)
    assert open(dest).read() == damaged      # a failed run leaves the file as it was


def _lib(cells):
    """A minimal Liberty text that ucfg.char.libdiff.tables reads: {cell: (cell_rise values ns, D cap pF)}."""
    out = []
    for c, (rise, cap) in cells.items():
        out += [f"  cell ({c}) {{", "    pin (D) {", f"      capacitance : {cap};", "    }",
                "    pin (Q) {", "      timing () {", '        related_pin : "CLK";', "        timing_type : rising_edge;",
                "        cell_rise (T) {", f'          values ("{", ".join(str(x) for x in rise)}");', "        }",
                "      }", "    }", "  }"]
    return "library (x) {\n" + "\n".join(out) + "\n}\n"


def test_libdiff_by_kind_takes_the_largest_over_cells_in_either_order():
    """libdiff --by-kind's largest difference per table kind (and its largest relative one) over cells of
    unequal differences, with the cells in both orders and the files swapped: the same values and places."""
    from ucfg.char import libdiff
    old = {"a": ([0.100, 0.500], 0.0020), "b": ([0.100, 0.500], 0.0020)}
    new = {"a": ([0.101, 0.5005], 0.0020), "b": ([0.1002, 0.503], 0.0021)}   # a: 1 ps, 1 %; b: 3 ps, 5 %
    for order in (("a", "b"), ("b", "a")):
        o = _lib({c: old[c] for c in order})
        n = _lib({c: new[c] for c in order})
        rows = {r.split(" | ")[0].strip("| "): r for r in libdiff.by_kind(o, n)[2:]}
        assert re.search(r"\| 3\.00 ps \| b Q<-CLK rising_edge cell_rise \| 1\.00 % \| a Q<-CLK", rows["cell_rise"]), rows
        assert re.search(r"\| 5\.00 % \| b D capacitance", rows["capacitance"]), rows
        back = {r.split(" | ")[0].strip("| "): r for r in libdiff.by_kind(n, o)[2:]}
        assert "| 3.00 ps | b Q<-CLK" in back["cell_rise"], back


def _standalone_iterations(deck: str, folder):
    """Newton iterations of a deck run on its own (`ngspice -b`, one thread, its own .spiceinit), read off
    ngspice's `rusage` in a control block: not through the session, its `rusage totiter` or the tally."""
    folder.mkdir(parents=True, exist_ok=True)
    sim.write_spiceinit(folder)
    body = re.sub(r"^\.end\s*$", ".control\nrun\nrusage totiter\n.endc\n.end", deck, flags=re.M)
    (folder / "deck.sp").write_text(body)
    out = subprocess.run([kit.tool("ngspice"), "-b", "deck.sp"], cwd=folder, env=sim.one_thread_env(),
                         capture_output=True, text=True).stdout
    found = re.findall(r"Total iterations = (\d+)", out)
    assert found, out[-2000:]
    return int(found[-1])


def test_tallied_newton_iterations_equal_a_standalone_ngspice(tmp_path):
    """The benchmark's Newton iterations (sim.TALLY, `rusage totiter` in the corner's session): a deck run
    through run_deck, and two probes of unequal margins on one loaded circuit (each probe's own count, the
    difference of the circuit's running total), against the same decks run alone with ngspice -b."""
    net, sp, cnd = sim.dut_netlist(CELL), spec(CELL), cond("tt")
    decks = []
    for k, margin in enumerate((300e-12, 60e-12)):
        b, m, _, te = TM._constraint_copy(0, net, sp, cnd, "setup_rise", SLEW, SLEW, margin, None)
        decks.append((b, m, te + 0.06e-9))
    alone = [_standalone_iterations(B.deck(f"alone {k}", net, cnd, [b], m, t), tmp_path / f"alone{k}")
             for k, (b, m, t) in enumerate(decks)]
    assert alone[0] != alone[1]          # unequal counts, so a swapped or summed one is seen
    tally = lambda: {k: v[4:] for k, v in sim.TALLY.items() if k[2] in ("itdeck", "itloaded")}
    before = tally()
    b, m, t = decks[0]
    sim.run_deck(B.deck("alone 0", net, cnd, [b], m, t), tmp_path / "x" / "y" / "deck", "itdeck", "tt", ["dl0"])
    got = {k: [v[0] - before.get(k, [0, 0])[0], v[1] - before.get(k, [0, 0])[1]] for k, v in tally().items()}
    assert [v for k, v in got.items() if k[2] == "itdeck"] == [[alone[0], 0]]
    per_run = []
    with sim.loaded(B.deck("loaded", net, cnd, [decks[0][0]], [], 1e-9), tmp_path / "x" / "y" / "l", "itloaded", "tt") as h:
        for b, m, t in reversed(decks):          # the smaller margin first: order must not matter
            n0 = sum(v[4] for k, v in sim.TALLY.items() if k[2] == "itloaded")
            h.run([TM._alter(b, "V0ck"), TM._alter(b, "V0d")], m, tran=f"tran {B.f(2e-12)} {B.f(t)} 0 {B.f(B.MAX_STEP)}")
            per_run.append(sum(v[4] for k, v in sim.TALLY.items() if k[2] == "itloaded") - n0)
    assert per_run == alone[::-1]
    assert sim.iterations("no count here") is None


def test_a_run_without_an_iteration_count_is_reported_not_added_as_zero(tmp_path):
    """A transient whose ngspice output holds no `rusage totiter` line (garbled or cut output) is tallied as
    not counted, and the benchmark table says so instead of a total that looks complete."""
    from ucfg.char import benchmark
    key = ("cellz", "tt", "clk_q_itcheck")
    sim.TALLY.pop(key, None)
    rd = tmp_path / "cellz" / "sim" / "tt" / "run"
    sim.tally(rd, "tt", "clk_q_itcheck", 1, 1e-9, 0.1, 0.1, sim.iterations("Total iterations = 120\n"))
    sim.tally(rd, "tt", "clk_q_itcheck", 1, 1e-9, 0.1, 0.1, sim.iterations("(output cut)\n"))
    lines = benchmark.table(benchmark.rows(sim.TALLY, "tt", ["cellz"]))
    sim.TALLY.pop(key, None)
    assert "| cellz | delay tables | 2 | 120 + 1 runs not counted |" in "\n".join(lines), lines
    assert "| total | | 2 | 120 + 1 runs not counted |" in "\n".join(lines), lines
