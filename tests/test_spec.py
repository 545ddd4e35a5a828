"""spec/: read and checked, one clear error for a malformed file, and in step with the cells and code.

Malformed copies are committed patches (tests/cases/spec/*.patch) applied to a copy of spec/.
"""
from __future__ import annotations

import ast
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ucfg import kit, paths, spec

CASES = paths.REPO / "tests" / "cases" / "spec"


def test_spec_reads():
    sp = spec.load()
    assert {c.name for c in sp.cells if c.phase == 1} >= set(paths.laid_out_cells())
    assert [c.name for c in sp.corners if c.set == "release"] == ["tt", "ss", "ff"]
    assert sp.rows and sp.figures


def test_each_cell_pins_are_its_cdl_port_order():
    """The spec's pins of every cell that has a hand CDL are that CDL's .SUBCKT line, in order."""
    for c in spec.cells():
        cdl = paths.cdl(c.name)
        if not cdl.is_file():
            continue
        text = re.sub(r"\n\+", " ", cdl.read_text())
        m = re.search(rf"^\.SUBCKT\s+{c.name}\s+(.*)$", text, re.M | re.I)
        assert m, f"{cdl}: no .SUBCKT {c.name}"
        assert tuple(m.group(1).split()) == c.pins, c.name


def test_kit_corners_are_the_spec():
    for c in spec.corners():
        k = kit.corner(c.name)
        assert (k.lib, k.vdd, k.temp, k.liberty) == (c.section, c.vdd, c.temp, c.liberty)
        if c.kit_liberty:
            assert kit.stdcell_lib(c.name).is_file(), c.kit_liberty
        else:
            with pytest.raises(kit.KitError, match=c.name):
                kit.stdcell_lib(c.name)


def _tests_in(file: Path) -> set[str]:
    tree = ast.parse(file.read_text())
    return {n.name for n in ast.walk(tree) if isinstance(n, ast.FunctionDef) and n.name.startswith("test_")}


def test_every_named_test_exists():
    """A row's proving test that was renamed or never written is a spec error, not a silent pass
    (the unmet list would say 'did not run', but the name should be right)."""
    for r in spec.spec().rows:
        for t in r.tests:
            file, _, name = t.partition("::")
            assert (paths.REPO / file).is_file(), f"{r.id}: {file}"
            if name:
                assert name.split("[")[0] in _tests_in(paths.REPO / file), f"{r.id}: {t}"


def test_limit_lookup():
    assert spec.limit("resim.liberty_rel") == pytest.approx(0.10)
    with pytest.raises(spec.SpecError, match="limits.toml: no limit 'resim.nonesuch'"):
        spec.limit("resim.nonesuch")


def _broken(tmp_path: Path, patch: str) -> Path:
    root = tmp_path / "spec"
    shutil.copytree(paths.REPO / "spec", root)
    p = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i", str(CASES / patch)],
                       cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0, f"{patch} no longer applies: {p.stdout}{p.stderr}"
    return root


MALFORMED = {
    "unknown_key.patch": ("cells.toml", "unknown key 'colour'"),
    "duplicate_id.patch": ("conditions.toml", "duplicate id 'rel.func.tt'"),
    "duplicate_cell.patch": ("cells.toml", "duplicate id 'ucf_rbuf_1'"),
    "missing_field.patch": ("figures.toml", "missing field 'unit'"),
    "missing_pending.patch": ("conditions.toml", "missing field 'pending'"),
    "toml_syntax.patch": ("corners.toml", "line"),
    "bad_kind.patch": ("cells.toml", "'kind' = 'latchh'"),
    "unknown_figure.patch": ("conditions.toml", "figure 'fig.ci-tme'"),
}


@pytest.mark.parametrize("patch", sorted(MALFORMED))
def test_malformed_spec_is_one_clear_error(tmp_path, patch):
    fname, words = MALFORMED[patch]
    root = _broken(tmp_path, patch)
    with pytest.raises(spec.SpecError) as e:
        spec.load(root)
    msg = str(e.value)
    assert "\n" not in msg, msg
    assert str(root / fname) in msg and words in msg, msg


def test_every_malformed_case_is_listed():
    assert sorted(p.name for p in CASES.glob("*.patch")) == sorted(MALFORMED)


def test_untouched_copy_loads(tmp_path):
    root = tmp_path / "spec"
    shutil.copytree(paths.REPO / "spec", root)
    assert spec.load(root).rows == spec.load().rows
