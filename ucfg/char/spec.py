"""What a bench needs to know about a cell, as data: pins, clock, function, ties.

Add a cell by adding an entry to SPECS; the benches read only this record and the netlist's own
port order. Kinds: 'ff' (clk->Q, setup/hold, mpw, energy), 'latch' (EN->Q, D->Q, setup/hold to
EN falling, mpw high, energy), 'comb' (A->X per Arc with its sensitizing state, input caps,
energy per transition, leakage per state). Configuration selects (mux S*, LUT C*) are `static`:
a pin capacitance and no timing arc, since they do not change in operation.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field

from .. import kit
from .. import spec as S          # the library's specification (spec/*.toml); `spec` here is a bench description
from ..kit import KitError


@dataclass(frozen=True)
class Arc:
    """A combinational arc: `pin` toggles while every pin in `state` is held (sensitizing values)."""
    pin: str
    sense: str = "positive_unate"
    state: tuple = ()             # ((pin, 0|1), ...)


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str = "ff"              # 'ff' (edge-triggered), 'latch' (high-transparent), 'comb'
    clock: str = "CLK"            # ff: clock; latch: enable
    data: str = "D"
    out: str = "Q"
    outn: str | None = None       # inverted output, if the cell has one (unloaded in benches)
    edge: str = "rising"          # the capturing clock edge
    ties: dict = field(default_factory=dict)   # other inputs held at 'vdd' or 'vss'
    power: str = "VDD"
    ground: str = "VSS"
    bits: int = 1                 # configuration bits stored (energy and leakage per bit)
    outs: tuple = ()              # further clocked outputs, loaded like `out` (chain Q1..Q7, SO)
    stages: tuple = ()            # per `outs` entry: clock edges from `data` to it (chain 1..7, 7)
    warm: int = 2                 # energy bench: cycles before the measured window (chain: flush)
    idle_ties: dict = field(default_factory=dict)  # energy: pins switched after the warm cycles
    next_state: str | None = None  # Liberty ff next_state (default: the data pin)
    alt: tuple = ()               # further constrained data pins: ((pin, {tie: level}), ...)
    static: tuple = ()            # configuration inputs: capacitance only, no timing arcs
    arcs: tuple = ()              # comb: Arc per characterized input -> out
    function: str = ""            # comb: Liberty function of `out`
    nodes: dict = field(default_factory=dict)  # extra pin -> bench node (composites)


def _mux_arcs(data, sel):
    """Data path arcs of a binary mux: Ak selected by its select code, other data inputs 0."""
    out = []
    for k, a in enumerate(data):
        st = tuple((s, (k >> j) & 1) for j, s in enumerate(sel)) + \
            tuple((b, 0) for b in data if b != a)
        out.append(Arc(a, "positive_unate", st))
    return tuple(out)


def _mux_fn(data, sel):
    terms = []
    for k, a in enumerate(data):
        lits = [s if (k >> j) & 1 else f"!{s}" for j, s in enumerate(sel)]
        terms.append("(" + "&".join([a] + lits) + ")")
    return "|".join(terms)


def _mux(name, n, sel):
    data = tuple(f"A{k}" for k in range(n))
    return CellSpec(name, kind="comb", data=data[0], out="X", static=tuple(sel),
                    arcs=_mux_arcs(data, sel), function=_mux_fn(data, sel))


def _lut4(name, cpre="C", ipre="I"):
    cfg = tuple(f"{cpre}{k}" for k in range(16))
    ins = tuple(f"{ipre}{j}" for j in range(4))
    arcs = []
    for j, i in enumerate(ins):
        # configuration X = I_j: C_k = bit j of k; the other logic inputs at 0
        st = tuple((c, (k >> j) & 1) for k, c in enumerate(cfg)) + tuple((o, 0) for o in ins if o != i)
        arcs.append(Arc(i, "non_unate", st))
    return CellSpec(name, kind="comb", data=ins[0], out="X", static=cfg, arcs=tuple(arcs),
                    function=_mux_fn(cfg, ins))


_CHAIN_OUTS = tuple(f"Q{k}" for k in range(1, 8)) + ("SO",)

SPECS = {
    "ucf_s2cff_1": CellSpec("ucf_s2cff_1"),
    "ucf_s2cff_2": CellSpec("ucf_s2cff_2"),
    # scan flop: D path with SE=0; SI constrained with SE=1; SE itself static (capacitance only)
    "ucf_cfgff_1": CellSpec("ucf_cfgff_1", ties={"SE": "vss", "SI": "vss"},
                            next_state="(SE&SI)|(!SE&D)", alt=(("SI", {"SE": "vdd", "D": "vss"}),),
                            static=("SE",)),
    "ucf_cfglat_1": CellSpec("ucf_cfglat_1", kind="latch", clock="EN"),
    # chain: timed as it loads (SE=1, SI -> Q0 -> ... -> Q7 = SO); energy per bit with SE=0 (hold)
    # after a 10-cycle SE=1 flush that stores SI's idle value in every bit
    "ucf_cfgchain_8": CellSpec("ucf_cfgchain_8", data="SI", out="Q0", outs=_CHAIN_OUTS, bits=8,
                               stages=(1, 2, 3, 4, 5, 6, 7, 7),
                               ties={"SE": "vdd"}, warm=10, idle_ties={"SE": "vss"},
                               static=("SE",)),
    "ucf_rbuf_1": CellSpec("ucf_rbuf_1", kind="comb", data="A", out="X", arcs=(Arc("A"),), function="A"),
    "ucf_rbuf_4": CellSpec("ucf_rbuf_4", kind="comb", data="A", out="X", arcs=(Arc("A"),), function="A"),
    "ucf_rmux2_1": _mux("ucf_rmux2_1", 2, ("S",)),
    "ucf_rmux4_1": _mux("ucf_rmux4_1", 4, ("S0", "S1")),
    "ucf_rmux8_1": _mux("ucf_rmux8_1", 8, ("S0", "S1", "S2")),
    "ucf_lut4_1": _lut4("ucf_lut4_1"),
    # kit reference cells
    "sg13g2_dfrbp_1": CellSpec("sg13g2_dfrbp_1", outn="Q_N", ties={"RESET_B": "vdd"}),
    "sg13g2_dfrbp_2": CellSpec("sg13g2_dfrbp_2", outn="Q_N", ties={"RESET_B": "vdd"}),
    "sg13g2_dfrbpq_1": CellSpec("sg13g2_dfrbpq_1", ties={"RESET_B": "vdd"}),
    "sg13g2_sdfbbp_1": CellSpec("sg13g2_sdfbbp_1", outn="Q_N",
                                ties={"RESET_B": "vdd", "SET_B": "vdd", "SCE": "vss", "SCD": "vss"}),
    "sg13g2_dlhq_1": CellSpec("sg13g2_dlhq_1", kind="latch", clock="GATE"),
    "sg13g2_inv_1": CellSpec("sg13g2_inv_1", kind="comb", data="A", out="Y",
                             arcs=(Arc("A", "negative_unate"),), function="!A"),
    "sg13g2_buf_1": CellSpec("sg13g2_buf_1", kind="comb", data="A", out="X", arcs=(Arc("A"),), function="A"),
    "sg13g2_buf_4": CellSpec("sg13g2_buf_4", kind="comb", data="A", out="X", arcs=(Arc("A"),), function="A"),
    # the routing buffers' tristate neighbour, enabled (TE_B low): A -> Z
    "sg13g2_ebufn_2": CellSpec("sg13g2_ebufn_2", kind="comb", data="A", out="Z", ties={"TE_B": "vss"},
                               arcs=(Arc("A"),), function="A"),
    "sg13g2_mux2_1": _mux("sg13g2_mux2_1", 2, ("S",)),
    "sg13g2_mux4_1": _mux("sg13g2_mux4_1", 4, ("S0", "S1")),
    # kit composites (ucfg.sim builds their netlists from kit cells): two mux4 + one mux2 = mux8,
    # five mux4 = LUT4 (C0..C15 data, I0..I3 selects)
    "kit_mux8": _mux("kit_mux8", 8, ("S0", "S1", "S2")),
    "kit_lut4": _lut4("kit_lut4"),
}


def spec(cell: str) -> CellSpec:
    try:
        return SPECS[cell]
    except KeyError:
        raise KitError(f"no bench description for cell '{cell}' (add it to ucfg/char/spec.py)") from None


# ---------------------------------------------------------------- operating conditions
@dataclass(frozen=True)
class Cond:
    corner: str
    lib: str
    vdd: float
    temp: float


def cond(corner: str, vdd: float | None = None) -> Cond:
    """The corner's operating point; `vdd` overrides its supply within spec/limits.toml [char]
    vdd_min_v .. vdd_max_v (the range the kit's models are used in here)."""
    c = kit.corner(corner)
    v = c.vdd if vdd is None else float(vdd)
    lo, hi = S.limit("char.vdd_min_v"), S.limit("char.vdd_max_v")
    if not lo <= v <= hi:
        raise KitError(f"VDD {v:g} V is outside {lo:g} to {hi:g} V (spec/limits.toml [char] vdd_min_v, vdd_max_v)")
    return Cond(c.name, c.lib, v, c.temp)


# ---------------------------------------------------------------- kit table indices
def kit_base(corner: str) -> str:
    """The corner whose kit Liberty gives our table indices and header: the corner itself where the
    kit ships one (spec/corners.toml kit_liberty), else tt (sf, fs)."""
    from .. import spec as S
    return corner if S.spec().corner(corner).kit_liberty else "tt"


@functools.lru_cache(None)
def kit_indices(corner: str = "tt") -> dict:
    """Index values of the kit Liberty's templates (ns, pF), so our tables line up with the kit's."""
    base = kit_base(corner)
    text = kit.stdcell_lib(base).read_text()
    out = {}
    for name, body in re.findall(r"(?:lu_table_template|power_lut_template)\s*\((\w+)\)\s*\{(.*?)\}",
                                 text, re.S):
        idx = {k: [float(x) for x in v.split(",")]
               for k, v in re.findall(r"(index_\d)\s*\(\s*\"([^\"]*)\"", body)}
        out[name] = idx
    for need in ("TIMING_DELAY_7x7ds1", "CONSTRAINT_4x4", "mpw_CONSTRAINT_4x4"):
        if need not in out:
            raise KitError(f"kit Liberty {kit.stdcell_lib(base).name} has no template {need}")
    return out


def grid(corner: str, quick: bool = False) -> dict:
    """slews and loads (s, F) for delay tables, constraint slews; quick keeps first and last."""
    ix = kit_indices(corner)
    g = {"slew": [x * 1e-9 for x in ix["TIMING_DELAY_7x7ds1"]["index_1"]],
         "load": [x * 1e-12 for x in ix["TIMING_DELAY_7x7ds1"]["index_2"]],
         "cslew": [x * 1e-9 for x in ix["CONSTRAINT_4x4"]["index_1"]]}
    if quick:
        g = {k: [v[0], v[-1]] for k, v in g.items()}
    return g
