"""Function of ucf_cfgchain_8 and ucf_lut4_1 in ngspice (tt), checked on waveforms measured here.

Each cell is run on its NETLIST entry: the hand CDL ('sch') until the cell has a signed-off layout;
then 'pex' (the extraction, made first by conftest.extracted) and nothing else changes.
Both are laid out (cells/CELL/layout.py) and run on their extraction.
"""
from conftest import extracted

from ucfg import sim, spec
from ucfg.char import bench as B
from ucfg.char.spec import cond

NETLIST = {"ucf_cfgchain_8": "pex", "ucf_lut4_1": "pex"}
V = 1.2
SLEW = 50e-12
NS = 1e-9
# a sample reads as a logic level only near a rail (spec/limits.toml [wave])
HI, LO, MID = (spec.limit(f"wave.{k}_rel") for k in ("high", "low", "decide"))


def _run(tmp_path, cell, copies, t_stop, probes):
    """copies: list of {pin: Wave | 0/1 level} (one DUT each, own nodes); returns t and the probed
    waveforms as {(copy, pin): list}."""
    if NETLIST[cell] == "pex":
        extracted(cell)
    net = sim.dut_netlist(cell, NETLIST[cell])
    assert net.kind == NETLIST[cell]
    cnd = cond("tt")
    body, cols = [f"Vdd vdd 0 {cnd.vdd}"], []
    for c, drive in enumerate(copies):
        node = {}
        for p in net.ports:
            u = p.upper()
            if u == "VDD":
                node[p] = "vdd"
            elif u == "VSS":
                node[p] = "0"
            else:
                node[p] = f"c{c}_{u.lower()}"
                d = drive.get(u)
                if isinstance(d, B.Wave):
                    body.append(f"V{c}_{u} {node[p]} 0 PWL({d.pwl()})")
                elif d is not None:
                    body.append(f"V{c}_{u} {node[p]} 0 {V if d else 0}")
                else:
                    body.append(f"C{c}_{u} {node[p]} 0 2f")     # an output: a small load
        body.append(f"X{c} {' '.join(node[p] for p in net.ports)} {net.subckt}")
        cols += [(c, pin, f"c{c}_{pin.lower()}") for pin in probes]
    ctl = (".control\nset wr_singlescale\nrun\nwrdata w.txt " + " ".join(f"v({n})" for _, _, n in cols)
           + "\n.endc")
    name = f"func_{cell}"
    sim.run_deck(B.deck(name, net, cnd, body, [], t_stop, control=ctl), tmp_path / name, name, "tt")
    rows = [list(map(float, ln.split())) for ln in open(tmp_path / name / "w.txt") if ln.strip()[:1].isdigit()]
    data = list(zip(*rows))
    return list(data[0]), {(c, p): list(data[k + 1]) for k, (c, p, _) in enumerate(cols)}


def _at(t, y, x):
    return y[min(range(len(t)), key=lambda k: abs(t[k] - x))]


def _level(t, y, x):
    v = _at(t, y, x)
    assert v < LO * V or v > HI * V, f"not a logic level at {x * 1e9:.2f} ns: {v:.3f} V"
    return int(v > MID * V)


def test_chain_shifts_and_holds(tmp_path):
    pattern = [1, 0, 1, 1, 0, 0, 1, 0]       # SI at rising edge k (t = 1 + 2k ns)
    clk = B.Wave(0)
    for k in range(12):
        clk.edge((1 + 2 * k) * NS, V, SLEW).edge((2 + 2 * k) * NS, 0, SLEW)
    si, level = B.Wave(pattern[0]), pattern[0]
    for k in range(1, 8):
        if pattern[k] != level:
            si.edge((2 * k + 0.3) * NS, V * pattern[k], SLEW)
            level = pattern[k]
    # hold phase: SE falls after the eighth edge, SI toggles every cycle while CLK keeps running
    for k in range(8, 12):
        level = 1 - level
        si.edge((2 * k + 0.3) * NS, V * level, SLEW)
    se = B.Wave(V).edge(16.3 * NS, 0, SLEW)
    outs = [f"Q{k}" for k in range(8)] + ["SO"]
    t, w = _run(tmp_path, "ucf_cfgchain_8", [{"CLK": clk, "SI": si, "SE": se}], 24 * NS, outs)
    # shifting: after edge k, Q0 holds pattern[k] and Qj holds pattern[k - j]
    for k in range(8):
        got = [_level(t, w[0, f"Q{j}"], (2 * k + 1.9) * NS) for j in range(k + 1)]
        assert got == [pattern[k - j] for j in range(k + 1)], (k, got)
    full = [pattern[7 - j] for j in range(8)]
    # holding: four more edges with SE = 0 change nothing; SO follows Q7
    for x in (16.9, 19.9, 23.9):
        assert [_level(t, w[0, f"Q{j}"], x * NS) for j in range(8)] == full, x
        assert _level(t, w[0, "SO"], x * NS) == full[7]
    for j in range(8):
        y = [v for tt, v in zip(t, w[0, f"Q{j}"]) if 16.5 * NS < tt < 24 * NS]
        assert max(y) - min(y) < spec.limit("func.hold_ripple_rel") * V, f"Q{j} glitched while holding"


def test_lut4_all_inputs_two_configs(tmp_path):
    configs = [0x6996, 0xCA35]                # parity, and an irregular word
    step = 1.5 * NS
    ins = {f"I{b}": B.Wave(0) for b in range(4)}
    for n in range(1, 16):                    # Gray-free plain count: several inputs switch at once
        for b in range(4):
            if ((n >> b) & 1) != ((n - 1 >> b) & 1):
                ins[f"I{b}"].edge(n * step, V * ((n >> b) & 1), SLEW)
    copies = []
    for cfg in configs:
        d = {f"C{k}": (cfg >> k) & 1 for k in range(16)}
        d.update(ins)
        copies.append(d)
    t, w = _run(tmp_path, "ucf_lut4_1", copies, 16 * step, ["X"])
    for c, cfg in enumerate(configs):
        got = [_level(t, w[c, "X"], (n + 0.9) * step) for n in range(16)]
        assert got == [(cfg >> n) & 1 for n in range(16)], (hex(cfg), got)
