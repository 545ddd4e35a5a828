"""ngspice with the kit models: netlist provider, one ngspice session per corner, .meas parsing, cache.

Every deck is written to its own folder under build/CELL/sim/CORNER/... and sourced there by the
corner's ngspice session (`Session`: one `ngspice -p` process, started in a folder holding the
kit's .spiceinit with `set num_threads=1` appended, PDK=ihp-sg13g2 since the machine may preset another
kit). An ngspice runs one thread, so at most max_parallel() sessions exist at a time: one per core,
UCFG_JOBS may lower it. A deck has a wall-clock hang guard (spec/limits.toml [guard]; UCFG_SIM_GUARD
selects which): it only stops a hung ngspice and says so in one line, never a verdict.
"""
from __future__ import annotations

import atexit
import contextlib
import hashlib
import json
import os
import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from . import kit, paths, spec
from .kit import KitError
from .util import HangGuard, hang_guard, write_atomic  # noqa: F401 (HangGuard: sim.HangGuard for callers)

SIM_VERSION = "6"   # bump when bench semantics or numerics change: part of every cache key


class MeasurementMissing(KitError):
    """A deck ran but a measurement found no crossing (a transition outside its window): the same
    deck fails the same way again, and a longer window may cure it (timing._stretched)."""


@dataclass(frozen=True)
class Netlist:
    cell: str
    kind: str           # 'pex', 'sch' or 'kit'
    subckt: str
    ports: tuple        # the netlist's own port order
    text: str           # subckt text ready for ngspice (X-prefixed devices)

    @property
    def digest(self) -> str:
        return hashlib.sha256(self.text.encode()).hexdigest()[:16]


def _subckt_ports(text: str, name: str) -> tuple:
    # continuation lines ('+') belong to the .subckt line (Magic wraps long port lists)
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", joined, re.I | re.M)
    if not m:
        raise KitError(f"no .subckt {name} in its netlist")
    return tuple(t for t in m.group(1).split() if "=" not in t)


def _kit_subckt(name: str) -> str:
    text = kit.stdcell_spice().read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends[^\n]*", text, re.I | re.M | re.S)
    if not m:
        raise KitError(f"kit cell '{name}' not in {kit.stdcell_spice()}")
    return m.group(0) + "\n"


def is_kit_cell(cell: str) -> bool:
    return cell.startswith(("sg13g2_", "kit_"))


# kit composites for comparisons: (wrapper text, kit cells used). Instances are the kit port order
# (X A0 A1 A2 A3 S0 S1 VDD VSS for mux4, X A0 A1 S VDD VSS for mux2).
def _composite(cell: str) -> tuple[str, list[str]]:
    if cell == "kit_mux8":
        return (".subckt kit_mux8 A0 A1 A2 A3 A4 A5 A6 A7 S0 S1 S2 X VDD VSS\n"
                "XL m0 A0 A1 A2 A3 S0 S1 VDD VSS sg13g2_mux4_1\n"
                "XH m1 A4 A5 A6 A7 S0 S1 VDD VSS sg13g2_mux4_1\n"
                "XO X m0 m1 S2 VDD VSS sg13g2_mux2_1\n.ends kit_mux8\n",
                ["sg13g2_mux4_1", "sg13g2_mux2_1"])
    if cell == "kit_lut4":
        c = [f"C{k}" for k in range(16)]
        lines = [".subckt kit_lut4 " + " ".join(c) + " I0 I1 I2 I3 X VDD VSS"]
        for j in range(4):
            lines.append(f"XM{j} m{j} " + " ".join(c[4 * j:4 * j + 4]) + " I0 I1 VDD VSS sg13g2_mux4_1")
        lines.append("XT X m0 m1 m2 m3 I2 I3 VDD VSS sg13g2_mux4_1")
        return "\n".join(lines) + "\n.ends kit_lut4\n", ["sg13g2_mux4_1"]
    raise KitError(f"unknown kit cell or composite '{cell}'")


COMPOSITE_CELLS = {"kit_mux8": ["sg13g2_mux4_1"] * 2 + ["sg13g2_mux2_1"], "kit_lut4": ["sg13g2_mux4_1"] * 5}


def kit_pex(cell: str) -> Path:
    """The kit cell's own layout (libs.ref/sg13g2_stdcell/gds, read in place) extracted by Magic
    with parasitic C exactly as our cells are (ucfg.pex), into build/kitpex/CELL/ only: the kit
    GDS is never copied. Redone when the kit GDS is newer than the extraction. Ports must be the
    kit schematic's."""
    from . import pex
    gds = kit.stdcell_gds()
    out = paths.BUILD / "kitpex" / cell / f"{cell}.pex.spice"
    with _LOCK:
        if not out.is_file() or out.stat().st_mtime < gds.stat().st_mtime:
            pex.run(gds, cell, out, out.parent / "pex")
    want = {p.upper() for p in _subckt_ports(_kit_subckt(cell), cell)}
    got = {p.upper() for p in _subckt_ports(out.read_text(), cell)}
    if want != got:
        raise KitError(f"{cell}: extracted ports {sorted(got)} are not the schematic's {sorted(want)} ({out})")
    return out


_EXTRACTING: dict = {}       # cell -> lock: one extraction of a cell at a time


def extraction(cell: str) -> Path:
    """The cell's extracted netlist; made from a freshly generated layout (ucfg.layout, ucfg.pex) when
    missing, saying so in one line."""
    f = paths.pex(cell)
    with _LOCK:
        lock = _EXTRACTING.setdefault(cell, threading.Lock())
    with lock:
        if not f.is_file():
            from . import layout, pex
            print(f"[sim] {cell}: no extraction in this checkout ({f}): generating the layout and extracting it first",
                  flush=True)
            pex.run(Path(layout.build_gds(cell)), cell)
        if not f.is_file():
            raise KitError(f"{cell}: extraction failed, no {f} (try 'ucfg build {cell}')")
    return f


def dut_netlist(cell: str, kind: str | None = None) -> Netlist:
    """Our cells: kind None or 'pex', the Magic extraction (made first, with a line saying so, where
    this checkout has none: a bench never falls back to the schematic unasked); 'sch', the hand CDL.
    Kit cells: the kit schematic (kind 'kit'), or with kind='pex' the kit's own layout extracted by
    Magic (kind 'kitpex')."""
    if cell.startswith("kit_"):
        wrap, used = _composite(cell)
        text = "".join(_kit_subckt(u) for u in used) + wrap
        return Netlist(cell, "kit", cell, _subckt_ports(text, cell), text)
    if is_kit_cell(cell):
        if kind == "pex":
            text = kit_pex(cell).read_text()
            return Netlist(cell, "kitpex", cell, _subckt_ports(text, cell), text)
        text = _kit_subckt(cell)
        return Netlist(cell, "kit", cell, _subckt_ports(text, cell), text)
    paths.check_cell(cell)
    kind = kind or "pex"
    if kind == "pex":
        f = extraction(cell)
        text = f.read_text()
    elif kind == "sch":
        # CDL devices are M-prefixed; the kit models are subckts, so ngspice needs X
        text = re.sub(r"^M", "X", paths.cdl(cell).read_text(), flags=re.M)
    else:
        raise KitError(f"unknown netlist kind '{kind}' (pex, sch)")
    return Netlist(cell, kind, cell, _subckt_ports(text, cell), text)


# ---------------------------------------------------------------- running
_MEAS = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+|failed)", re.I | re.M)


def parse_meas(log: str) -> dict:
    out = {}
    for name, val in _MEAS.findall(log):
        out[name.lower()] = None if val.lower() == "failed" else float(val)
    return out


# ngspice runs with one thread (house rule): the last word of every .spiceinit the project writes
ONE_THREAD = "set num_threads=1"


def write_spiceinit(folder: Path) -> Path:
    """folder/.spiceinit: the kit's .spiceinit (its lines unchanged) with `set num_threads=1` appended,
    for every ngspice the project starts (the sessions here, demo/flow.py's batch runs)."""
    kit_text = kit.spiceinit().read_text()
    sep = "" if kit_text.endswith("\n") else "\n"
    text = f"{kit_text}{sep}* ucfg-cellport: ngspice runs with one thread\n{ONE_THREAD}\n"
    return write_atomic(Path(folder) / ".spiceinit", text)


def one_thread_env() -> dict:
    """The kit tools' environment for an ngspice: OpenMP held to one thread as well."""
    env = kit.kit_env()
    env["OMP_NUM_THREADS"] = "1"
    return env


class Session:
    """One ngspice process in pipe mode (`ngspice -p`) for one corner. Decks are sourced one after
    the other in the same process (`cd RUNDIR`, `source deck.sp`, `run`, `remcirc`, `destroy all`):
    the kit's OSDI models are loaded once (about 1.3 s of start-up per deck saved), and a corner's
    benches never occupy more than one ngspice. The kit's .spiceinit, with num_threads=1 appended
    (write_spiceinit), is read once from the session's folder; each deck's own output (its meas
    lines, warnings, errors) is the text between two markers and is written to RUNDIR/ngspice.log."""

    def __init__(self, corner: str):
        import queue
        self.corner = corner
        self.dir = paths.BUILD / "sim-session" / f"{corner}-{os.getpid()}-{id(self) & 0xffff:x}"
        self.dir.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.dir)
        self.proc = subprocess.Popen([kit.tool("ngspice"), "-p"], cwd=self.dir, env=one_thread_env(),
                                     text=True, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, bufsize=1)
        self.lines: "queue.Queue" = queue.Queue()
        self.lock = threading.Lock()
        self.users = 0             # threads holding or waiting for this session (pool bookkeeping)
        self.decks = 0
        self.last = 0.0
        self.last_cpu = 0.0        # ngspice CPU seconds of the last exchange (the benchmark's figure)
        threading.Thread(target=self._read, daemon=True).start()

    def cpu(self) -> float:
        """CPU seconds the ngspice process has used so far (user + system, from /proc)."""
        try:
            f = open(f"/proc/{self.proc.pid}/stat").read().rsplit(")", 1)[1].split()
            return (int(f[11]) + int(f[12])) / _TICK
        except (OSError, IndexError, ValueError):
            return 0.0

    def _read(self):
        for line in self.proc.stdout:
            self.lines.put(line)
        self.lines.put(None)       # EOF: the process ended

    def alive(self) -> bool:
        return self.proc.poll() is None

    def exchange(self, cmds: list[str], timeout: float, what: str = "") -> tuple[str, float]:
        """Send commands (the caller holds self.lock); their output up to a marker, and seconds.
        timeout is a hang guard (s): when it passes first, the process is killed and TimeoutError
        raised (the caller words it with util.hang_guard)."""
        import queue
        t0, c0 = time.monotonic(), self.cpu()
        self.decks += 1
        tag = f"@@ucfg-end-{self.decks}@@"
        try:
            self.proc.stdin.write("\n".join(cmds) + f"\necho {tag}\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            raise KitError(f"ngspice session ({self.corner}) ended unexpectedly") from None
        from .char import progress
        out, t_end = [], time.monotonic() + timeout
        while True:
            try:
                line = self.lines.get(timeout=max(0.1, min(t_end - time.monotonic(), progress.heartbeat_s())))
            except queue.Empty:
                if time.monotonic() < t_end:     # a long deck: say it still runs (never silent for a minute)
                    if progress.silent_for() >= progress.heartbeat_s():
                        progress.say(f"[sim] {self.corner}: ngspice still running {what or 'a deck'} "
                                     f"({time.monotonic() - t0:.0f} s so far)")
                    continue
                self.kill()
                raise TimeoutError from None
            if line is None:
                out.append(f"\n(ngspice session ended, exit {self.proc.wait()})\n")
                break
            if line.strip() == tag:
                break
            out.append(line)
        self.last = time.monotonic()
        self.last_cpu = max(0.0, self.cpu() - c0)
        return "".join(out), self.last - t0

    def run(self, rundir: Path, control: bool, timeout: float, what: str = "") -> tuple[str, float]:
        """Source rundir/deck.sp (a deck with its own .control block runs itself); its output and
        the seconds ngspice spent on it (not counting the wait for the session)."""
        with self.lock:
            return self.exchange([f"cd {rundir}", "source deck.sp"] + ([] if control else ["run"]) +
                                 [COUNT, "remcirc", "destroy all", f"cd {self.dir}"], timeout, what)

    def kill(self):
        """A hung session: killed at once (it cannot read a quit) and its folder removed."""
        if self.alive():
            self.proc.kill()
            self.proc.wait()
        shutil.rmtree(self.dir, ignore_errors=True)

    def close(self):
        if self.alive():
            quit_s = spec.limit("guard.ngspice_quit_s")
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=quit_s)
            except OSError:
                pass
            except subprocess.TimeoutExpired:
                msg = hang_guard(f"ngspice session ({self.corner}) asked to quit", quit_s, "killed")
                print(f"[sim] {msg}", flush=True)
        self.kill()


_SESSIONS: dict = {}                 # corner -> Session
_COND = threading.Condition()


def _acquire(corner: str) -> Session:
    """The corner's session; at most max_parallel() sessions live: an idle one of another corner is
    closed to make room, else wait until one is idle."""
    with _COND:
        while True:
            s = _SESSIONS.get(corner)
            if s is not None and s.alive():
                s.users += 1
                return s
            if s is not None:
                del _SESSIONS[corner]
                s.close()
            if len(_SESSIONS) < max_parallel():
                s = _SESSIONS[corner] = Session(corner)
                s.users += 1
                return s
            idle = [x for x in _SESSIONS.values() if x.users == 0]
            if idle:
                old = min(idle, key=lambda x: x.last)
                del _SESSIONS[old.corner]
                old.close()
                continue
            _COND.wait()


def _release(s: Session):
    with _COND:
        s.users -= 1
        _COND.notify_all()


def close_sessions(corner: str | None = None):
    """Close the session of `corner` (all sessions if None), when no thread uses it."""
    with _COND:
        for c in [c for c, s in _SESSIONS.items() if corner in (None, c) and s.users == 0]:
            _SESSIONS.pop(c).close()
        _COND.notify_all()



atexit.register(close_sessions)


# The hang guard per deck, not a budget: a wall-clock limit that only stops an ngspice which no longer
# answers. Its value is spec/limits.toml [guard]: ngspice_deck_s, or with UCFG_SIM_GUARD=long
# ngspice_deck_long_s (make cells / make lib: one deck of a big cell, ucf_cfgchain_8's energy, 12 chains
# over 23 cycles, legitimately runs longer on a loaded machine). UCFG_SIM_GUARD may also name any
# [guard] ngspice_deck* key. Nothing is decided by it: a deck it stops raises util.HangGuard, never a result.
GUARDS = {"": "ngspice_deck_s", "default": "ngspice_deck_s", "long": "ngspice_deck_long_s"}


def guard_key(guard: str | None = None) -> str:
    """The [guard] key of the ngspice deck guard: `guard`, else UCFG_SIM_GUARD (unset: ngspice_deck_s)."""
    if os.environ.get("UCFG_SIM_TIMEOUT"):
        raise KitError("UCFG_SIM_TIMEOUT is no longer read: the ngspice hang guard comes from spec/limits.toml "
                       "[guard] (UCFG_SIM_GUARD=long selects ngspice_deck_long_s)")
    name = guard if guard is not None else os.environ.get("UCFG_SIM_GUARD", "").strip()
    key = GUARDS.get(name, name.removeprefix("guard."))
    known = [k for k in spec.limit("guard") if k.startswith("ngspice_deck")]
    if key not in known:
        raise KitError(f"UCFG_SIM_GUARD={name}: no such ngspice deck hang guard (long, or one of spec/limits.toml "
                       f"[guard] {', '.join(known)})")
    return key


def guard_s(guard: str | None = None) -> float:
    """Seconds of the ngspice deck hang guard (guard_key)."""
    return float(spec.limit(f"guard.{guard_key(guard)}"))

_BAD = re.compile(r"(timestep too small|simulation\(s\) aborted|doAnalyses: [^\n]*"
                  r"|Error: (?!measure)[^\n]*|error on line[^\n]*|ngspice session ended[^\n]*)", re.I)


def run_deck(deck: str, rundir: Path, bench: str, corner: str, want=(), guard: str | None = None,
             lane: int | None = None) -> dict:
    """Run one deck in rundir in the corner's ngspice session; return {measure: value}. Every name in
    `want` must be measured. guard: the [guard] key of its hang guard (default: guard_key()). lane:
    a further session of the corner (independent decks run side by side, e.g. the setup drift's
    sweeps; the Liberty keeps one session per corner)."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    if re.search(r"\s", str(rundir)):
        raise KitError(f"bench {bench}: run folder {rundir} contains white space (ngspice 'cd' cannot take it)")
    # atomic: another process may be sourcing the same deck (two workers running one cached bench);
    # a truncating write let it read an empty file
    write_atomic(rundir / "deck.sp", deck)
    control = bool(re.search(r"^\.control\b", deck, re.M | re.I))
    key = guard_key(guard)
    limit_s = guard_s(key)
    s = _acquire(corner if lane is None else f"{corner}.{lane}")
    try:
        log, dt = s.run(rundir, control, limit_s, f"{bench} of {rundir.parents[2].name if len(rundir.parents) > 2 else rundir}")
    except TimeoutError:
        raise hang_guard(f"bench {bench} corner {corner}: ngspice deck", limit_s,
                         f"{rundir}; spec/limits.toml [guard] {key}") from None
    finally:
        _release(s)
    tran = re.search(r"^\.tran\s+\S+\s+(\S+)", deck, re.M | re.I)
    tally(rundir, corner, bench, 1, _value(tran.group(1)) if tran else 0.0, s.last_cpu, dt, iterations(log))
    with _LOCK:
        key = (rundir.parents[2].name if len(rundir.parents) > 2 else "?", corner)
        SPICE_SECONDS[key] = SPICE_SECONDS.get(key, 0.0) + dt
        DECKS[key] = DECKS.get(key, 0) + 1
    _MINE.seconds = getattr(_MINE, "seconds", 0.0) + dt
    (rundir / "ngspice.log").write_text(log)
    bad = _BAD.search(log)
    if bad:
        raise KitError(f"bench {bench} corner {corner}: ngspice failed: {bad.group(1)} (log {rundir}/ngspice.log)")
    meas = parse_meas(log)
    meas["_seconds"] = dt
    missing = [w for w in want if meas.get(w.lower()) is None]
    if missing:
        raise MeasurementMissing(f"bench {bench} corner {corner}: measurement(s) missing: "
                       f"{', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''} (log {rundir}/ngspice.log)")
    return meas


_STALL = re.compile(r"doAnalyses: TRAN:\s+Timestep too small; time = ([-+0-9.eE]+)[^\n]*\n?", re.I)


def _reached_stop(out: str, tstop: float | None) -> str:
    """ngspice's output without a 'Timestep too small' that struck at the stop time itself: the
    transient then holds every point up to tstop (seen when a source's breakpoint falls on the
    stop time: the last step shrinks to 2.5e-23 s) and the measurements, all inside it, are valid.
    A stall before the stop time stays an error."""
    if tstop is None:
        return out
    m = _STALL.search(out)
    if m and float(m.group(1)) >= tstop * (1 - 1e-9):
        rest = re.sub(r"^\s*tran simulation\(s\) aborted[^\n]*\n?", "", out[m.end():], count=1)
        return out[:m.start()] + rest
    return out


class Loaded:
    """A circuit loaded once in the corner's session, run many times with `alter`ed sources
    (bisection probes): each run costs the transient only, not the deck parse and model set-up."""

    def __init__(self, s: Session, rundir: Path, bench: str, corner: str, guard: str):
        self.s, self.rundir, self.bench, self.corner = s, rundir, bench, corner
        self.guard, self.timeout = guard, guard_s(guard)
        self.log = []
        self.runs = 0
        self.iters = 0             # the loaded circuit's Newton iterations so far (`rusage totiter`)

    def _ex(self, cmds, tstop=None, transients=0):
        try:
            out, dt = self.s.exchange(cmds, self.timeout, f"{self.bench} probe in {self.rundir.name}")
        except TimeoutError:
            self.log.append(f"\n(hang guard: ngspice stopped after {self.timeout:g} s)\n")
            raise hang_guard(f"bench {self.bench} corner {self.corner}: ngspice run on a loaded circuit",
                             self.timeout, f"{self.rundir}; spec/limits.toml [guard] {self.guard}") from None
        n = 0
        if transients:
            n = iterations(out)
            if n is not None:                 # the circuit's running total: this run's is the increase
                n, self.iters = n - self.iters, n
        tally(self.rundir, self.corner, self.bench, transients, tstop or 0.0, self.s.last_cpu, dt, n)
        key = (self.rundir.parents[2].name if len(self.rundir.parents) > 2 else "?", self.corner)
        with _LOCK:
            SPICE_SECONDS[key] = SPICE_SECONDS.get(key, 0.0) + dt
        _MINE.seconds = getattr(_MINE, "seconds", 0.0) + dt
        self.log.append(out)
        bad = _BAD.search(_reached_stop(out, tstop))
        if bad:
            self.flush()
            raise KitError(f"bench {self.bench} corner {self.corner}: ngspice failed: {bad.group(1)} "
                           f"(log {self.rundir}/ngspice.log)")
        return out

    def run(self, alters: list[str], meas: list[str], tran: str = "run") -> dict:
        """alter commands, one transient (the deck's .tran, or a `tran ...` command with its own
        stop time), then the measurements (control-mode `meas` lines)."""
        self.runs += 1
        words = tran.split()
        tstop = float(words[2]) if words[0] == "tran" and len(words) > 2 else None
        out = self._ex(list(alters) + [tran, COUNT] + [m.lstrip(".") for m in meas] + ["destroy all"], tstop, 1)
        return parse_meas(out)

    def flush(self):
        (self.rundir / "ngspice.log").write_text("".join(self.log))


@contextlib.contextmanager
def loaded(deck: str, rundir: Path, bench: str, corner: str, guard: str | None = None):
    """Source `deck` (no .tran run yet) in the corner's session and hold the session for the
    caller's runs; the circuit is removed afterwards. One caller per rundir: its deck.sp and
    ngspice.log are that caller's alone (timing._Prober: a folder per constraint kind)."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    write_atomic(rundir / "deck.sp", deck)      # see run_deck
    gkey = guard_key(guard)
    s = _acquire(corner)
    try:
        with s.lock:
            h = Loaded(s, rundir, bench, corner, gkey)
            try:
                h._ex([f"cd {rundir}", "source deck.sp"])
                yield h
            finally:
                if s.alive():
                    cleanup_s = spec.limit("guard.ngspice_cleanup_s")
                    try:
                        s.exchange(["remcirc", "destroy all", f"cd {s.dir}"], cleanup_s)
                    except TimeoutError:   # the session is gone; the next deck starts a new one
                        msg = hang_guard(f"bench {bench} corner {corner}: removing the loaded circuit",
                                         cleanup_s, str(rundir))
                        print(f"[sim] {msg}", flush=True)
                h.flush()
                with _LOCK:
                    key = (rundir.parents[2].name if len(rundir.parents) > 2 else "?", corner)
                    DECKS[key] = DECKS.get(key, 0) + 1
    finally:
        _release(s)


def _cache_dir(cell: str, corner: str, net: Netlist, bench: str, keytext: str, tag: str) -> Path:
    """A bench's folder, keyed by cell, corner, netlist hash, bench name and its full text."""
    key = hashlib.sha256("|".join((SIM_VERSION + _NS, cell, corner, net.digest, bench, keytext)).encode()
                         ).hexdigest()[:16]
    return paths.BUILD / cell / "sim" / corner / f"{bench}{tag}-{_NS}{key}"


def cached_point(cell: str, corner: str, net: Netlist, bench: str, keytext: str, work, tag="") -> object:
    """work(rundir) -> JSON-able result, cached like cached_run (keytext: the loaded deck and every
    setting of the search)."""
    rundir = _cache_dir(cell, corner, net, bench, keytext, tag)
    done = rundir / "result.json"
    if done.is_file():
        res = json.loads(done.read_text())
        _cost(cell, corner, res.get("seconds"))
        return res
    # ngspice time of this point's own runs: they run in this thread (a thread-local sum), while the
    # cell's other benches of the corner, run by other threads while this one waited for the session,
    # do not count (they did, through SPICE_SECONDS: a series' first point showed up to 1900 s)
    s0 = getattr(_MINE, "seconds", 0.0)
    res = work(rundir)
    res["seconds"] = getattr(_MINE, "seconds", 0.0) - s0
    _cost(cell, corner, res["seconds"])
    write_atomic(done, json.dumps(res))
    return res


def cached_run(cell: str, corner: str, net: Netlist, bench: str, deck: str, want=(), tag="") -> dict:
    """run_deck, cached by cell, corner, netlist hash, bench name and the deck text itself."""
    rundir = _cache_dir(cell, corner, net, bench, deck, tag)
    done = rundir / "meas.json"
    if done.is_file():
        meas = json.loads(done.read_text())
        _cost(cell, corner, meas.get("_seconds"))
        return meas
    failed = rundir / "failed.json"
    if failed.is_file():
        # this very deck ran before and missed a measurement (a transition outside its window); a
        # rerun gives the same, so the caller's retry (a stretched deck) need not wait for it again
        raise MeasurementMissing(json.loads(failed.read_text())["error"])
    try:
        meas = run_deck(deck, rundir, bench, corner, want)   # its "_seconds": ngspice time, kept with the result
    except MeasurementMissing as e:
        write_atomic(failed, json.dumps({"error": str(e)}))
        raise
    _cost(cell, corner, meas["_seconds"])
    write_atomic(done, json.dumps(meas))
    return meas


def max_parallel() -> int:
    """ngspice sessions at a time: an ngspice runs one thread (write_spiceinit, one_thread_env), so one
    session per core; UCFG_JOBS may lower it (the machine is shared), never raise it."""
    n = max(1, os.cpu_count() or 1)
    return max(1, min(n, int(os.environ.get("UCFG_JOBS", n))))


_LOCK = threading.Lock()
# UCFG_CACHE_NS: a separate cache namespace (a cold timing run of `make lib` without touching the cache)
_NS = re.sub(r"[^\w]", "", os.environ.get("UCFG_CACHE_NS", ""))
_NS = f"{_NS}-" if _NS else ""


def set_namespace(ns: str) -> None:
    """Use another cache namespace from now on (ucfg lib --bench: a cold run in this process)."""
    global _NS
    ns = re.sub(r"[^\w]", "", ns)
    _NS = f"{ns}-" if ns else ""
COST: dict = {}              # (cell, corner) -> ngspice seconds of every bench used, cached ones as measured when run
UNTIMED: dict = {}           # (cell, corner) -> benches used from a cache entry without a recorded time


def _cost(cell, corner, seconds):
    with _LOCK:
        if seconds is None:
            UNTIMED[(cell, corner)] = UNTIMED.get((cell, corner), 0) + 1
        else:
            COST[(cell, corner)] = COST.get((cell, corner), 0.0) + seconds


SPICE_SECONDS: dict = {}     # (cell, corner) -> ngspice seconds of its decks (cache hits excluded)
_MINE = threading.local()    # .seconds: ngspice seconds of this thread's decks and probes
_TICK = os.sysconf("SC_CLK_TCK") if hasattr(os, "sysconf") else 100

# What the ngspice runs of this process cost, by cell, corner and bench (cache hits excluded): the
# characterization benchmark's figures (`ucfg lib --bench`). Counts are the figures to compare:
# transients, their Newton iterations (ngspice's own `rusage totiter`: the same decks gave the same count in
# two full runs) and simulated seconds; CPU and wall seconds depend on the machine and its load (the same
# decks' wall time per corner moved by up to 28 % between runs: reports/lib_timing.md).
TALLY: dict = {}             # (cell, corner, bench) -> [transients, simulated s, CPU s, wall s, iterations, uncounted]

COUNT = "rusage totiter"     # sent after every transient: ngspice prints the circuit's iterations so far
_ITER = re.compile(r"^\s*Total iterations = (\d+)\s*$", re.M)


def iterations(out: str) -> int | None:
    """The current circuit's Newton iterations so far (operating points and transients), from the last
    `rusage totiter` in ngspice's output; None where the output holds none."""
    found = _ITER.findall(out)
    return int(found[-1]) if found else None


def tally(rundir: Path, corner: str, bench: str, transients: int, sim_s: float, cpu_s: float, wall_s: float,
          iters: int | None = 0):
    """iters: Newton iterations of these transients; None where ngspice gave no count (then counted as a
    run without one, so a report says how many it lacks instead of adding a zero)."""
    cell = rundir.parents[2].name if len(rundir.parents) > 2 else "?"
    with _LOCK:
        t = TALLY.setdefault((cell, corner, bench), [0, 0.0, 0.0, 0.0, 0, 0])
        t[0] += transients
        t[1] += sim_s * transients if transients else 0.0
        t[2] += cpu_s
        t[3] += wall_s
        if iters is None:
            t[5] += transients or 1
        else:
            t[4] += iters


def _value(word: str) -> float:
    """A SPICE number ('1.2e-08', '10n', '2p') in SI units."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word.strip())
    if not m:
        return 0.0
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(m.group(1)) * mult.get(m.group(2).lower(), 1.0)
DECKS: dict = {}             # (cell, corner) -> decks run


def pmap(fn, items, workers=None):
    """fn over items in threads. ngspice runs go through one session per corner (run_deck), so
    threads of one corner queue for its session and at most max_parallel() sessions exist: nested
    pmaps (corners > cells > benches) never oversubscribe the cores. `workers` bounds the threads
    (liberty: corners at a time, so a corner keeps its session from start to end)."""
    import contextvars
    from concurrent.futures import ThreadPoolExecutor
    items = list(items)
    if len(items) <= 1:
        return [fn(x) for x in items]
    ctx = contextvars.copy_context()      # the caller's context (progress.CELL) in every worker
    with ThreadPoolExecutor(min(len(items), workers or len(items))) as ex:
        return list(ex.map(lambda x: ctx.copy().run(fn, x), items))
