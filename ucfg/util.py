"""Small helpers shared by the flow steps: running kit tools and writing files atomically."""
from __future__ import annotations

import os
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
