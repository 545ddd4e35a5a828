"""Benches for the demonstrator tile: one schedule, written as an Icarus testbench and as ngspice
sources, with the expected values from ucfg.bitstream's reference model.

Schedule (times in ns, period T):
  1. CSE = 1: shift the 26 bits in, one per CCLK cycle (CSI set at the start of the cycle, CCLK
     rises at T/2, falls at 7T/8). CSE and CSI get half a period before the edge: CSE fans out to
     every chain bit over cell-long Metal3 trunks, a slow net (~1.3 ns on the routed tile), and
     with only T/4 (1.25 ns at the 5 ns ngspice period) the first holding edge came before SE had
     settled, so the extracted tile lost its whole configuration.
  2. CSE = 0, CLOAD pulses high for one period (loads the output selects into the cfglat pair);
     CSO must equal chain bit p25.
  3. One vector per period: IN set at the start, UCLK rises at T/2, falls at 3T/4 (the cycle
     model's edge), OUT and THRU sampled at 0.95 T. CCLK keeps running with CSE = 0 (the chain
     must hold).
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import bitstream as bs
from .kit import KitError


@dataclass
class Schedule:
    cfg: bs.TileConfig
    period: float = 10.0        # ns
    nvec: int = 24

    @property
    def bits(self) -> list[int]:
        return self.cfg.shift_order()

    @property
    def t_load(self) -> float:
        return len(self.bits) * self.period

    @property
    def t_vec0(self) -> float:
        return self.t_load + 2 * self.period

    def vectors(self):
        return bs.vectors(self.cfg, self.nvec)

    def samples(self) -> list[tuple[float, str, int]]:
        """(time ns, signal, expected) for every check."""
        T = self.period
        out = [(self.t_load + 1.25 * T, "CSO", self.cfg.positions()[-1])]
        for k, (_, o, th) in enumerate(self.vectors()):
            t = self.t_vec0 + k * T + 0.95 * T
            if o is not None:
                out.append((t, "OUT", o))
            out.append((t, "THRU", th))
        return out

    @property
    def t_end(self) -> float:
        return self.t_vec0 + (self.nvec + 0.5) * self.period


# -------------------------------------------------------------------- Icarus
def icarus_tb(s: Schedule, top: str = "ucfg_tile") -> str:
    T = s.period
    lines = [
        "`timescale 1ns/10ps",
        "module tb;",
        "  reg CCLK = 0, CSE = 0, CSI = 0, CLOAD = 0, UCLK = 0; reg [7:0] IN = 0;",
        "  wire CSO, OUT, THRU; integer errors = 0, checks = 0;",
        f"  {top} dut (.CCLK(CCLK), .CSE(CSE), .CSI(CSI), .CSO(CSO), .CLOAD(CLOAD), "
        ".UCLK(UCLK), .IN(IN), .OUT(OUT), .THRU(THRU));",
        "  task check(input got, input exp, input [8*8-1:0] name);",
        "    begin checks = checks + 1;",
        "      if (got !== exp) begin errors = errors + 1;",
        '        $display("FAIL t=%0t %0s got %b expected %b", $time, name, got, exp); end',
        "    end endtask",
        # CCLK runs all the time (shift, then hold)
        f"  always begin #{T / 2} CCLK = 1; #{3 * T / 8} CCLK = 0; #{T / 8}; end",
        "  initial begin",
        "    CSE = 1;",
    ]
    for b in s.bits:
        lines.append(f"    CSI = {b}; #{T};")
    lines += [
        f"    CSE = 0; CSI = 0; CLOAD = 1; #{T}; CLOAD = 0; #{T / 2};",
        f"    check(CSO, 1'b{s.cfg.positions()[-1]}, \"CSO\"); #{T / 2};",
    ]
    for v, o, th in s.vectors():
        lines.append(f"    IN = 8'h{v:02x}; #{T / 2} UCLK = 1; #{T / 4} UCLK = 0; #{0.2 * T};")
        if o is not None:
            lines.append(f"    check(OUT, 1'b{o}, \"OUT\");")
        lines.append(f"    check(THRU, 1'b{th}, \"THRU\"); #{0.05 * T};")
    lines += [
        '    $display("RESULT %0d checks %0d errors", checks, errors);',
        "    $finish;",
        "  end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def run_icarus(s: Schedule, sources: list[Path], work: Path, top: str = "ucfg_tile",
               defines: tuple[str, ...] = ()) -> tuple[int, int, str]:
    """Compile and run; returns (checks, errors, log)."""
    work.mkdir(parents=True, exist_ok=True)
    tb = work / f"tb_{top}_{s.cfg.name}.v"
    tb.write_text(icarus_tb(s, top))
    vvp = (work / f"tb_{top}_{s.cfg.name}.vvp").resolve()
    cmd = ["iverilog", "-g2012", "-o", str(vvp), "-s", "tb"] + [f"-D{d}" for d in defines] + \
        [str(p) for p in sources] + [str(tb)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode:
        raise KitError(f"iverilog failed for {top}/{s.cfg.name}: {r.stderr.strip()[:2000]}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=work)
    log = r.stdout + r.stderr
    for ln in log.splitlines():
        if ln.startswith("RESULT"):
            f = ln.split()
            return int(f[1]), int(f[3]), log
    raise KitError(f"no RESULT line from the {top}/{s.cfg.name} bench:\n{log[-2000:]}")


# -------------------------------------------------------------------- ngspice
def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.4f}n {v:g}" for t, v in points)


def _wave(edges: list[tuple[float, int]], vdd: float, tr: float) -> str:
    """Piecewise-linear source from (time ns, level) changes, ramps of tr ns."""
    pts = [(0.0, 0.0)]
    lvl = 0
    for t, v in sorted(edges):
        if v == lvl:
            continue
        if t <= 0:                      # a level from time 0 on: the start value, not a ramp
            pts, lvl = [(0.0, v * vdd)], v
            continue
        pts += [(t, lvl * vdd), (t + tr, v * vdd)]
        lvl = v
    return f"PWL({_pwl(pts)})"


def spice_sources(s: Schedule, vdd: float = 1.2, tr: float = 0.1) -> dict[str, str]:
    """Input name -> PWL text, following the same schedule as icarus_tb."""
    T = s.period
    ed: dict[str, list[tuple[float, int]]] = {k: [] for k in
                                              ["CCLK", "CSE", "CSI", "CLOAD", "UCLK"] +
                                              [f"IN[{i}]" for i in range(8)]}
    ncyc = int(s.t_end / T) + 1
    for k in range(ncyc):
        ed["CCLK"] += [(k * T + T / 2, 1), (k * T + 7 * T / 8, 0)]
    ed["CSE"] += [(0.0, 1), (s.t_load, 0)]
    for k, b in enumerate(s.bits):
        ed["CSI"].append((k * T, b))
    ed["CSI"].append((s.t_load, 0))
    ed["CLOAD"] += [(s.t_load, 1), (s.t_load + T, 0)]
    for k, (v, _, _) in enumerate(s.vectors()):
        t0 = s.t_vec0 + k * T
        for i in range(8):
            ed[f"IN[{i}]"].append((t0, (v >> i) & 1))
        ed["UCLK"] += [(t0 + T / 2, 1), (t0 + 3 * T / 4, 0)]
    return {k: _wave(v, vdd, tr) for k, v in ed.items()}
