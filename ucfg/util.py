"""Small helpers shared by the flow steps: running kit tools, writing files atomically, hang guards."""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import kit


def run_tool(cmd: list[str], cwd: Path, log: Path) -> int:
    """Run a kit tool with the kit's environment (PDK forced to ihp-sg13g2), output into `log`.

    The return code is returned, not checked: several kit tools exit 0 on failure, so each caller
    reads its own verdict.
    """
    cwd.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as fh:
        return subprocess.run(cmd, cwd=cwd, env=kit.kit_env(), stdout=fh,
                              stderr=subprocess.STDOUT).returncode


def write_atomic(path: Path, text: str) -> Path:
    """Write via a temp file in the same folder + os.replace, so readers never see half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


class HangGuard(kit.KitError):
    """A wall-clock hang guard (spec/limits.toml [guard]) stopped a process that did not finish: the
    run says nothing about the circuit or the layout, so no caller may read it as a verdict."""


def hang_guard(what: str, seconds: float, where: str = "") -> HangGuard:
    """The one-line message of a hang guard that fired (raise it): what was stopped, after how many
    seconds, and that this is not a verdict."""
    where = f" ({where})" if where else ""
    msg = f"{what}: hang guard stopped a hung process after {seconds:g} s{where}; this is not a verdict"
    return HangGuard(re.sub(r"\s*\n\s*", " ", msg))
