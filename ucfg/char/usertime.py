"""`python -m ucfg.char.usertime [--make-cells]` (`make time-commands`): the user's commands timed on a
fresh clone of this checkout's HEAD.

A clone in a scratch folder (`git clone`, `make setup`), then, in order, as a new user would type them:
COMMANDS (the first, `ucfg build`, signs off and extracts the two cells the others use). Each one's wall
time goes to reports/lib_timing.md, section "User commands" (`CMD`: N min, read by spec/figures.toml
fig.cmd-*). With --make-cells instead: `make cells` in a fresh clone, timed into reports/make_cells.md
(fig.make-cells). The clone is removed afterwards. A command that fails stops the run with its last lines.
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from .. import paths
from ..util import write_atomic
from .benchmark import replace_section

COMMANDS = ["ucfg build ucf_cfgff_1 ucf_rmux4_1",
            "ucfg char ucf_cfgff_1 --arcs clk_q,setup,hold --vdd 1.2",
            "ucfg setup-drift ucf_cfgff_1 --fclk 100e6 --step 0.5p",
            "ucfg compare ucf_cfgff_1 sg13g2_dfrbp_1",
            "ucfg energy ucf_cfgchain_8 --alpha 0.1,1 --idle"]
SECTION = "## User commands"


def _clone(where: Path) -> Path:
    repo = where / "repo"
    subprocess.run(["git", "clone", "-q", str(paths.REPO), str(repo)], check=True)
    subprocess.run(["make", "-s", "setup"], cwd=repo, check=True, stdout=subprocess.DEVNULL)
    return repo


def _timed(cmd: str, cwd: Path, env: dict) -> float:
    print(f"[usertime] {cmd} (in {cwd})", flush=True)
    t0 = time.monotonic()
    p = subprocess.run(cmd, shell=True, cwd=cwd, env=env, capture_output=True, text=True)
    dt = time.monotonic() - t0
    if p.returncode:
        tail = "\n".join((p.stdout + p.stderr).strip().splitlines()[-5:])
        raise SystemExit(f"usertime: `{cmd}` failed (exit {p.returncode}) after {dt:.0f} s:\n{tail}")
    print(f"[usertime] {cmd}: {dt / 60:.1f} min", flush=True)
    return dt


def commands() -> list[str]:
    with tempfile.TemporaryDirectory(prefix="ucfg-usertime-") as d:
        repo = _clone(Path(d))
        # as typed in a shell: make's own UCFG_JOBS (the Makefile's default for its targets) is not
        # passed on, so a command runs as many ngspice sessions as it would for the user
        env = {k: v for k, v in os.environ.items() if k != "UCFG_JOBS"}
        env["PATH"] = f"{repo / '.venv' / 'bin'}:{os.environ['PATH']}"
        times = [(c, _timed(c, repo, env)) for c in COMMANDS]
    load = os.getloadavg()[0]
    L = [SECTION, "",
         f"Command: `python -m ucfg.char.usertime` (`make time-commands`), {time.strftime('%Y-%m-%d')}: a fresh clone "
         f"of HEAD, `make setup`, then the commands in this order in it, as typed in a shell (make's UCFG_JOBS not "
         f"passed on; the first signs off and extracts the cells the others use), wall time each; {os.cpu_count()} "
         f"cores, load average {load:.1f} at the end.", ""]
    L += [f"- `{c}`: {t / 60:.1f} min" for c, t in times]
    return L


def make_cells() -> list[str]:
    with tempfile.TemporaryDirectory(prefix="ucfg-usertime-") as d:
        repo = _clone(Path(d))
        dt = _timed("make cells", repo, dict(os.environ))
    return ["# `make cells` on a fresh clone", "",
            f"Command: `python -m ucfg.char.usertime --make-cells` (`make time-commands`), {time.strftime('%Y-%m-%d')}: "
            f"a fresh clone of HEAD, `make setup`, then `make cells` (sign-off of every cell, the summary benches, "
            f"the library views; Liberty groups whose inputs key is unchanged are kept), {os.cpu_count()} cores, "
            f"load average {os.getloadavg()[0]:.1f} at the end.", "",
            f"make cells wall time: {dt / 60:.1f} min", ""]


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m ucfg.char.usertime", description=__doc__.splitlines()[0])
    p.add_argument("--make-cells", action="store_true", help="time `make cells` in a fresh clone instead")
    a = p.parse_args(argv)
    if not shutil.which("git"):
        print("usertime: git not found", file=sys.stderr)
        return 2
    if a.make_cells:
        out = paths.REPORTS / "make_cells.md"
        write_atomic(out, "\n".join(make_cells()))
    else:
        out = paths.REPORTS / "lib_timing.md"
        section = "\n".join(commands()) + "\n"
        old = out.read_text() if out.is_file() else ""
        write_atomic(out, replace_section(old, SECTION, section))
    print(f"[usertime] {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
