"""The same stimulus to a cell's Verilog model (Icarus) and to a netlist (ngspice), sampled outputs.

Stimulus: a list of steps, each a dict pin -> 0/1 for every input. A step lasts T. Data inputs
take their new value at 0.1 T; the clock-like input (CLK, or EN of the latch) at 0.5 T, so a
rising CLK edge sees its data stable for 0.4 T before and 0.6 T after it. Outputs are sampled
at 0.95 T. `reference()` is the cell's function from ucfg.verilog.CELLS in Python, so the model
is checked against the spec and the netlist against the model.
"""
from __future__ import annotations

import hashlib
import random
import re
import subprocess
from pathlib import Path

from . import kit, paths, sim, verilog
from . import spec as S
from .kit import KitError

T_NS = 2.0            # step length (ns) in both simulators
T_DATA, T_CLK, T_SAMPLE = 0.1, 0.5, 0.95
SLEW = 50e-12         # 0-100 % ramp of the ngspice sources
LOAD = 2e-15          # on every output


def clock_pin(m: verilog.CellModel) -> str | None:
    return {"ff": "CLK", "scanff": "CLK", "chain": "CLK", "latch": "EN"}.get(m.kind)


def stimulus(cell: str, seed: int = 1) -> list[dict]:
    """A short stimulus that exercises the cell's function (every select value for muxes)."""
    m = verilog.model(cell)
    rnd = random.Random(seed)
    steps: list[dict] = []
    if m.kind == "buf":
        steps = [{"A": v} for v in (0, 1, 0, 1, 1, 0)]
    elif m.kind == "mux":
        a = [p for p in m.inputs if p.startswith("A")]
        s = [p for p in m.inputs if p.startswith("S")]
        for k in range(len(a)):
            sel = {p: (k >> i) & 1 for i, p in enumerate(s)}
            for pat in (1 << k, ((1 << len(a)) - 1) ^ (1 << k)):   # selected input differs from the rest
                steps.append({**sel, **{p: (pat >> i) & 1 for i, p in enumerate(a)}})
    elif m.kind == "lut":
        for cfg in (0x6996, 0xA53C):            # 4-input XOR, and an irregular table
            c = {f"C{i}": (cfg >> i) & 1 for i in range(16)}
            for k in range(16):
                steps.append({**c, **{f"I{i}": (k >> i) & 1 for i in range(4)}})
    elif m.kind == "ff":
        # capture 1, 0, 1; D toggles with CLK high and with CLK low in between
        for d, ck in ((0, 0), (1, 0), (1, 1), (0, 1), (1, 1), (0, 0), (0, 1), (1, 1), (0, 0),
                      (1, 0), (1, 1), (0, 1), (0, 0), (0, 1)):
            steps.append({"D": d, "CLK": ck})
    elif m.kind == "scanff":
        for _ in range(12):
            v = {"D": rnd.randint(0, 1), "SI": rnd.randint(0, 1), "SE": rnd.randint(0, 1)}
            steps += [{**v, "CLK": 0}, {**v, "CLK": 1}]
        for se in (0, 1):                        # each input selected with the other opposite
            for d in (0, 1):
                v = {"D": d, "SI": 1 - d, "SE": se}
                steps += [{**v, "CLK": 0}, {**v, "CLK": 1}]
    elif m.kind == "chain":
        pattern = [1, 0, 1, 1, 0, 0, 1, 0, 1]
        for b in pattern:                        # shift the pattern through all 8 bits
            steps += [{"SE": 1, "SI": b, "CLK": 0}, {"SE": 1, "SI": b, "CLK": 1}]
        for i in range(6):                       # hold: the clock keeps running, SI toggles
            steps += [{"SE": 0, "SI": i & 1, "CLK": 0}, {"SE": 0, "SI": i & 1, "CLK": 1}]
        for b in (0, 1, 1):
            steps += [{"SE": 1, "SI": b, "CLK": 0}, {"SE": 1, "SI": b, "CLK": 1}]
    elif m.kind == "latch":
        for d, en in ((0, 1), (1, 1), (0, 1), (1, 1), (1, 0), (0, 0), (1, 0), (0, 1), (0, 0),
                      (1, 0), (0, 0), (1, 1), (0, 1), (0, 0), (1, 0)):
            steps.append({"D": d, "EN": en})
    else:
        raise KitError(f"{cell}: no stimulus for kind {m.kind}")
    # the first step starts from the same known state in both simulators: for state-holding
    # cells, step 0 loads a value (clock high with data given) before anything is compared
    return steps


def reference(cell: str, steps: list[dict]) -> list[dict]:
    """Expected outputs at each step's sample time (None where the state is not yet known)."""
    m = verilog.model(cell)
    out = []
    prev_clk = None
    q = None if m.kind != "chain" else [None] * 8
    for st in steps:
        if m.kind == "buf":
            out.append({"X": st["A"]})
            continue
        if m.kind == "mux":
            s = [p for p in m.inputs if p.startswith("S")]
            k = sum(st[p] << i for i, p in enumerate(s))
            out.append({"X": st[f"A{k}"]})
            continue
        if m.kind == "lut":
            k = sum(st[f"I{i}"] << i for i in range(4))
            out.append({"X": st[f"C{k}"]})
            continue
        ck = st[clock_pin(m)]
        if m.kind == "latch":
            if ck == 1:
                q = st["D"]
            out.append({"Q": q})
        else:
            if prev_clk == 0 and ck == 1:
                if m.kind == "ff":
                    q = st["D"]
                elif m.kind == "scanff":
                    q = st["SI"] if st["SE"] else st["D"]
                elif st["SE"]:
                    q = [st["SI"]] + q[:7]
            if m.kind == "chain":
                out.append({**{f"Q{i}": q[i] for i in range(8)}, "SO": q[7]})
            else:
                out.append({"Q": q})
        prev_clk = ck
    return out


# ---------------------------------------------------------------- Icarus
def testbench(cell: str, steps: list[dict]) -> str:
    m = verilog.model(cell)
    ck = clock_pin(m)
    ins = list(m.inputs)
    L = ["`timescale 1ns/10ps", "module tb;"]
    L += [f"\treg {p} = 1'b0;" for p in ins] + [f"\twire {o};" for o in m.outputs]
    L.append(f"\t{cell} dut ({', '.join(f'.{p}({p})' for p in verilog.port_order(m))});")
    L.append("\tinitial begin")
    for k, st in enumerate(steps):
        t0 = k * T_NS
        data = " ".join(f"{p} = 1'b{st[p]};" for p in ins if p != ck)
        L.append(f"\t\t#({T_DATA * T_NS}) {data}")
        L.append(f"\t\t#({(T_CLK - T_DATA) * T_NS}) {f'{ck} = 1' + chr(39) + 'b' + str(st[ck]) + ';' if ck else ''}")
        fmt = " ".join(f"{o}=%b" for o in m.outputs)
        L.append(f"\t\t#({(T_SAMPLE - T_CLK) * T_NS}) $display(\"S {k} {fmt}\", {', '.join(m.outputs)});")
        L.append(f"\t\t#({(1 - T_SAMPLE) * T_NS});")
    L += ["\t\t$finish;", "\tend", "endmodule", ""]
    return "\n".join(L)


def _parse_samples(text: str, outputs) -> list[dict]:
    res = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0] == "S":
            res[int(f[1])] = {kv.split("=")[0]: kv.split("=")[1] for kv in f[2:]}
    return [{o: (int(r[o]) if r[o] in ("0", "1") else None) for o in outputs}
            for _, r in sorted(res.items())]


def run_icarus(cell: str, steps: list[dict], workdir: Path, vfile: Path | None = None) -> list[dict]:
    m = verilog.model(cell)
    workdir.mkdir(parents=True, exist_ok=True)
    tb = workdir / "tb.v"
    tb.write_text(testbench(cell, steps))
    vfile = vfile or verilog.OUT
    exe = workdir / "tb.vvp"
    p = subprocess.run([kit.tool("iverilog"), "-g2012", "-o", str(exe), str(tb), str(vfile)],
                       capture_output=True, text=True)
    if p.returncode:
        raise KitError(f"iverilog failed on {cell}: {p.stderr.strip()[:400]}")
    p = subprocess.run([kit.tool("vvp"), "-n", str(exe)], capture_output=True, text=True, cwd=workdir)
    if p.returncode:
        raise KitError(f"vvp failed on {cell}: {p.stderr.strip()[:400]}")
    out = _parse_samples(p.stdout, m.outputs)
    if len(out) != len(steps):
        raise KitError(f"{cell}: Icarus printed {len(out)} samples for {len(steps)} steps")
    return out


# ---------------------------------------------------------------- ngspice
def _pwl(vals: list[int], at: float, vdd: float) -> str:
    T = T_NS * 1e-9
    pts = [(0.0, vals[0] * vdd)]
    for k in range(1, len(vals)):
        if vals[k] != vals[k - 1]:
            t = k * T + at * T
            pts += [(t, vals[k - 1] * vdd), (t + SLEW, vals[k] * vdd)]
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in pts)


def spice_deck(cell: str, steps: list[dict], net: sim.Netlist, corner: str = "tt") -> str:
    m = verilog.model(cell)
    c = kit.corner(corner)
    ck = clock_pin(m)
    T = T_NS * 1e-9
    nodes = {p.upper(): f"n_{p.lower()}" for p in (*m.inputs, *m.outputs)}
    nodes.update({"VDD": "vdd", "VSS": "0"})
    try:
        conn = " ".join(nodes[p.upper()] for p in net.ports)
    except KeyError as e:
        raise KitError(f"{cell}: netlist port {e} is not a pin of the model") from None
    L = [f"* model-vs-netlist {cell} ({net.kind} {net.digest}) corner {corner}",
         f".lib cornerMOSlv.lib {c.lib}", f".temp {c.temp}", ".option method=gear reltol=1e-4",
         net.text, f"Vdd vdd 0 {c.vdd}", f"Xdut {conn} {net.subckt}"]
    for p in m.inputs:
        # the first data change happens at 0.1 T of step 0: start every source at step 0's value
        L.append(f"V_{p} n_{p.lower()} 0 PWL({_pwl([s[p] for s in steps], T_CLK if p == ck else T_DATA, c.vdd)})")
    for o in m.outputs:
        L.append(f"C_{o} n_{o.lower()} 0 {LOAD}")
    L.append(f".tran 5p {len(steps) * T:.6g}")
    for k in range(len(steps)):
        for o in m.outputs:
            L.append(f".meas tran s_{o.lower()}_{k} FIND v(n_{o.lower()}) AT={(k + T_SAMPLE) * T:.6g}")
    L.append(".end")
    return "\n".join(L) + "\n"


def run_spice(cell: str, steps: list[dict], net: sim.Netlist, corner: str = "tt",
              rundir: Path | None = None) -> list[dict]:
    """Sampled outputs, 0/1 when within 10 % of a rail, None otherwise."""
    m = verilog.model(cell)
    v = kit.corner(corner).vdd
    deck = spice_deck(cell, steps, net, corner)
    want = [f"s_{o.lower()}_{k}" for k in range(len(steps)) for o in m.outputs]
    # one folder per deck: two runs with other steps or another netlist never share a log
    rundir = rundir or paths.BUILD / cell / "modelcheck" / corner / hashlib.sha256(deck.encode()).hexdigest()[:16]
    meas = sim.run_deck(deck, rundir, "modelcheck", corner, want)
    lo, hi = S.limit("wave.low_rel"), S.limit("wave.high_rel")
    out = []
    for k in range(len(steps)):
        r = {}
        for o in m.outputs:
            x = meas[f"s_{o.lower()}_{k}"]
            r[o] = 0 if x < lo * v else 1 if x > hi * v else None
        out.append(r)
    return out


def compare(expected: list[dict], got: list[dict], skip_unknown=True) -> list[str]:
    """Mismatches as text; steps where `expected` has None (state not yet loaded) are skipped."""
    bad = []
    for k, (e, g) in enumerate(zip(expected, got)):
        for o, ev in e.items():
            if ev is None and skip_unknown:
                continue
            if g.get(o) != ev:
                bad.append(f"step {k} {o}: expected {ev}, got {g.get(o)}")
    if len(expected) != len(got):
        bad.append(f"{len(expected)} expected samples, {len(got)} got")
    return bad


def netlist_file(cell: str, path: Path, kind: str = "pex") -> sim.Netlist:
    """A sim.Netlist from an extracted netlist somewhere else than build/CELL (tests)."""
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined, re.I | re.M)
    if not m:
        raise KitError(f"{path}: no .subckt {cell}")
    return sim.Netlist(cell, kind, cell, tuple(t for t in m.group(1).split() if "=" not in t), text)
