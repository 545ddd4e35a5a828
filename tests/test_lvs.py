"""Kit LVS (deep) of the generated S2CFF against the hand CDL; a wrong CDL must be caught."""
import shutil
import subprocess

from conftest import CASES, CELL
from ucfg import lvs, paths

# a damaged copy of the hand CDL: M9 (the net2 pull-down) widened from 0.64 um to 0.74 um
WIDE_M9 = CASES / "lvs" / "s2cff_m9_wide.patch"


def test_s2cff_lvs_match(s2cff_lvs):
    p, run_dir = s2cff_lvs
    # run_lvs.py exits 0 on mismatch too: read the kit's own verdict lines
    out = p.stdout + p.stderr
    assert "Comparison mode: PASS" in out, out[-3000:]
    assert "Congratulations! Netlists match" in out
    assert "Netlists don't match" not in out


def _patched_cdl(tmp_path, patch):
    """A copy of the repository's CELL CDL with one committed patch applied; the patch must apply."""
    rel = paths.cdl(CELL).relative_to(paths.REPO)
    copy = tmp_path / "copy" / rel
    copy.parent.mkdir(parents=True)
    shutil.copyfile(paths.cdl(CELL), copy)
    p = subprocess.run(["patch", "-p1", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(patch)],
                       cwd=tmp_path / "copy", capture_output=True, text=True)
    assert p.returncode == 0, f"{patch.name} no longer applies: {p.stdout}{p.stderr}"
    return copy


def test_lvs_wrapper_catches_wrong_width(s2cff_gds, tmp_path):
    cdl = _patched_cdl(tmp_path, WIDE_M9)
    # the patch changed exactly the M9 line's width, nothing else
    old, new = paths.cdl(CELL).read_text().splitlines(), cdl.read_text().splitlines()
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(old) == len(new) and len(changed) == 1, changed
    assert changed[0][0].split()[0] == "M9" and changed[0][1] == changed[0][0].replace("w=0.64u", "w=0.74u")
    r = lvs.run(s2cff_gds, cdl, CELL, tmp_path / "lvs")
    assert not r.match
    good = lvs.run(s2cff_gds, paths.cdl(CELL), CELL, tmp_path / "lvs_good")
    assert good.match, good.summary()
