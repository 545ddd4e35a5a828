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
    assert p.returncode == 2, p.stderr   # README: bad input exits with code 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1, p.stderr
    assert word in lines[0]
    assert "Traceback" not in p.stderr
    assert snapshot() == before


# a PDK_ROOT holding a made-up kit folder 'nokit' and no ihp-sg13g2 (committed, with a README)
NOKIT_ROOT = paths.REPO / "tests" / "cases" / "pdk_nokit"


def test_wrong_kit():
    """PDK_ROOT without ihp-sg13g2: every command that needs the kit gives one line naming PDK_ROOT
    and ihp-sg13g2, exit code 2, no traceback, and views/ untouched."""
    assert (NOKIT_ROOT / "nokit").is_dir() and not (NOKIT_ROOT / "ihp-sg13g2").exists()
    # PDK names the wrong kit too: the kit is found under PDK_ROOT only
    e = env_without(PDK_ROOT=str(NOKIT_ROOT), PDK="nokit")
    for args in (["build", "ucf_s2cff_1"], ["lib", "--corner", "tt", "ucf_rbuf_1"]):
        before = snapshot()
        p = ucfg(args, e)
        lines = p.stderr.strip().splitlines()
        assert p.returncode == 2, (args, p.returncode, p.stderr)
        assert len(lines) == 1, (args, p.stderr)
        assert "PDK_ROOT" in lines[0] and str(NOKIT_ROOT) in lines[0] and "ihp-sg13g2" in lines[0], (args, lines)
        assert "Traceback" not in p.stderr
        assert snapshot() == before, args
