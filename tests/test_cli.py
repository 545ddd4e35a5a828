"""Bad input: one line on stderr, non-zero exit, and views/ untouched."""
import hashlib
import os
import subprocess
import sys

import pytest

from ucfg import paths


def snapshot():
    return {p: hashlib.sha256(p.read_bytes()).hexdigest()
            for p in paths.VIEWS.rglob("*") if p.is_file()}


def ucfg(args, env):
    return subprocess.run([sys.executable, "-m", "ucfg.cli", *args], env=env,
                          capture_output=True, text=True, cwd=paths.REPO)


def env_without(*keys, **extra):
    e = {k: v for k, v in os.environ.items() if k not in keys}
    e.update(extra)
    return e


@pytest.mark.parametrize("args,env,word", [
    (["build", "no_such_cell"], {}, "no_such_cell"),
    (["build", "ucf_s2cff_1", "--corner", "tt,zz"], {}, "zz"),
    (["build", "ucf_s2cff_1"], {"drop": "PDK_ROOT"}, "PDK_ROOT"),
    (["build", "ucf_s2cff_1"], {"PATH": "/nonexistent"}, "magic"),
])
def test_bad_input(args, env, word):
    env = dict(env)
    e = env_without(env.pop("drop", "__none__"), **env)
    before = snapshot()
    p = ucfg(args, e)
    assert p.returncode != 0
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1, p.stderr
    assert word in lines[0]
    assert "Traceback" not in p.stderr
    assert snapshot() == before
