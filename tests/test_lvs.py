"""Kit LVS (deep) of the generated S2CFF against the hand CDL; a wrong CDL must be caught."""
import re

from conftest import CELL
from ucfg import lvs, paths


def test_s2cff_lvs_match(s2cff_lvs):
    p, run_dir = s2cff_lvs
    # run_lvs.py exits 0 on mismatch too: read the kit's own verdict lines
    out = p.stdout + p.stderr
    assert "Comparison mode: PASS" in out, out[-3000:]
    assert "Congratulations! Netlists match" in out
    assert "Netlists don't match" not in out


def test_lvs_wrapper_catches_wrong_width(s2cff_gds, tmp_path):
    text = paths.cdl(CELL).read_text()
    # widen M9 (the net2 pull-down): the kit compares W tightly
    bad, n = re.subn(r"^(M9\s.*\bw=)0\.64u", r"\g<1>0.74u", text, flags=re.M)
    assert n == 1
    cdl = tmp_path / f"{CELL}.cdl"
    cdl.write_text(bad)
    r = lvs.run(s2cff_gds, cdl, CELL, tmp_path / "lvs")
    assert not r.match
    good = lvs.run(s2cff_gds, paths.cdl(CELL), CELL, tmp_path / "lvs_good")
    assert good.match, good.summary()
