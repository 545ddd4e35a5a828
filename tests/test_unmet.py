"""The unmet list: what it names and what it leaves out, on a made-up library (tests/cases/unmet/:
a spec, cells, a Liberty, a report and a JUnit file as pytest writes it)."""
from __future__ import annotations

import shutil
import subprocess
import sys

import pytest

from ucfg import paths, spec, unmet_list as U

CASE = paths.REPO / "tests" / "cases" / "unmet"


@pytest.fixture
def listed():
    items = U.unmet(spec.load(CASE / "spec"), CASE / "results.xml", CASE)
    return {(i.kind, i.id): i.reason for i in items}


def test_a_row_whose_test_fails_appears_naming_the_failed_run(listed):
    assert "tests/test_x.py::test_param[b]" in listed[("release", "r.fail")]
    assert "failed" in listed[("release", "r.fail")]


def test_a_row_whose_tests_pass_does_not_appear(listed):
    assert ("release", "r.pass") not in listed
    assert ("release", "r.file") not in listed        # every test of a named file passed


def test_a_row_with_no_test_appears_with_its_reason(listed):
    assert listed[("release", "r.none")] == "no proving test: not built: the reason"


def test_a_row_whose_test_did_not_run_appears(listed):
    assert "did not run" in listed[("release", "r.missing")]
    assert "tests/test_x.py::test_never_ran" in listed[("release", "r.missing")]


def test_cells_without_a_signed_off_layout_appear(listed):
    assert ("cell", "ucx_a") not in listed                          # laid out, sign-off passed
    assert "no layout" in listed[("cell", "ucx_b")]                  # a CDL only
    assert "no hand CDL" in listed[("cell", "ucx_c")]                # nothing yet


def test_a_laid_out_cell_whose_sign_off_failed_appears(tmp_path):
    text = (CASE / "results.xml").read_text()
    bad = text.replace('name="test_lvs_match[ucx_a]" time="0.1" />',
                       'name="test_lvs_match[ucx_a]" time="0.1"><failure message="x">x</failure></testcase>')
    assert bad != text
    (tmp_path / "r.xml").write_text(bad)
    items = {(i.kind, i.id): i.reason for i in U.unmet(spec.load(CASE / "spec"), tmp_path / "r.xml", CASE)}
    assert "not signed off" in items[("cell", "ucx_a")] and "test_lvs_match[ucx_a]" in items[("cell", "ucx_a")]


def test_corners_without_liberty_appear(listed):
    assert ("corner", "tt") not in listed                          # holds the laid-out cell
    assert "lacks 1 laid-out cell(s): ucx_a" in listed[("corner", "ss")]
    assert "no Liberty" in listed[("corner", "ff")]


def test_figures(listed):
    assert ("figure", "f.area.met") not in listed                  # 5.00 / 5.44
    assert ("house", "h.figure-met") not in listed
    # the greater of the rows (6.00) over the greater of the reference's (4.00)
    # the greater of the rows (6.00) over the greater of the reference's (4.00); a figure that a
    # row carries is listed once, under the row
    assert listed[("house", "h.figure-unmet")].startswith("figure f.energy: 1.5 x, target at most 0.5 x")
    assert ("figure", "f.energy") not in listed
    assert ("figure", "f.speed") not in listed                     # 2500 MHz / 1000 >= 2 GHz
    assert "not measured: reports/nowhere.md does not exist" in listed[("figure", "f.nowhere")]
    assert listed[("figure", "f.ci")].startswith("1.5 min, target at most 1 min")   # 90 s


def test_greatest_value_is_read_in_both_orders():
    """The figure readers pick the greatest row / capture whichever comes first."""
    text = (CASE / "reports" / "ucx_a.md").read_text()
    lines = text.splitlines()
    i, j = lines.index(next(ln for ln in lines if ln.startswith("| E rise"))), \
        lines.index(next(ln for ln in lines if ln.startswith("| E fall")))
    swapped = lines[:]
    swapped[i], swapped[j] = lines[j], lines[i]
    rows = ["E rise fJ", "E fall fJ"]
    for t in (text, "\n".join(swapped)):
        assert U.read_table(t, rows, "ours", "sg13g2_buf_1 (kit)")[0] == pytest.approx(6.0 / 4.0)
        assert U.read_table(t, rows, "ours")[0] == pytest.approx(6.0)
        assert U.read_table(t, rows, "sg13g2_buf_1 (kit)")[0] == pytest.approx(4.0)
    assert U.read_pattern("speed: 2500 MHz, 1500 MHz", r"speed: (\d+) MHz, (\d+) MHz")[0] == 2500
    assert U.read_pattern("speed: 1500 MHz, 2500 MHz", r"speed: (\d+) MHz, (\d+) MHz")[0] == 2500
    assert U.read_pattern("speed: 1500 MHz, 2500 MHz", r"speed: (\d+) MHz, (\d+) MHz", reduce="sum")[0] == 4000


def test_at_most_and_at_least_on_both_sides_of_the_target():
    f = spec.Figure("f", "", 1.0, "x", "at most", "")
    g = spec.Figure("g", "", 1.0, "x", "at least", "")
    assert U.meets(1.0, f) and U.meets(0.999, f) and not U.meets(1.001, f)
    assert U.meets(1.0, g) and U.meets(1.001, g) and not U.meets(0.999, g)


def test_without_results_every_tested_row_appears():
    items = {(i.kind, i.id): i.reason for i in U.unmet(spec.load(CASE / "spec"), CASE / "none.xml", CASE)}
    assert items[("release", "r.pass")] == "no test results (run make test)"
    assert "not signed off" in items[("cell", "ucx_a")]


def test_empty_only_when_all_is_met(tmp_path):
    """A copy of the made-up library with the unmet things taken out: the list is empty and says so."""
    root = tmp_path / "lib"
    shutil.copytree(CASE, root)
    keep = []
    for block in (root / "spec" / "conditions.toml").read_text().split("\n\n"):
        if any(f'id = "{k}"' in block for k in ("r.pass", "r.file", "h.figure-met")):
            keep.append(block.strip())
    (root / "spec" / "conditions.toml").write_text("\n\n".join(keep) + "\n")
    cells = (root / "spec" / "cells.toml").read_text().split("\n\n")
    (root / "spec" / "cells.toml").write_text(cells[0] + "\n")
    corners = (root / "spec" / "corners.toml").read_text().split("\n\n")
    (root / "spec" / "corners.toml").write_text(corners[0] + "\n")
    figs = (root / "spec" / "figures.toml").read_text().split("\n\n")
    (root / "spec" / "figures.toml").write_text("\n\n".join(f for f in figs if "f.area.met" in f or "f.speed" in f) + "\n")
    (root / "spec" / "block.toml").write_text((root / "spec" / "block.toml").read_text())
    sp = spec.load(root / "spec")
    assert len(sp.rows) == 3 and len(sp.cells) == 1 and len(sp.corners) == 1 and len(sp.figures) == 2
    items = U.unmet(sp, root / "results.xml", root)
    assert items == []
    assert U.report(items, root / "results.xml", root).endswith("0 unmet: every row, cell, corner and figure of spec/ is met")


def test_cli_prints_the_list_and_keeps_exit_zero_unless_release(tmp_path):
    """`ucfg unmet` on the repository prints the list with a count; --release fails while it holds a row."""
    run = lambda *a: subprocess.run([sys.executable, "-m", "ucfg.cli", "unmet", *a], cwd=paths.REPO,
                                    capture_output=True, text=True)
    p = run("--results", str(CASE / "results.xml"))
    assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines()[0].startswith("The unmet list")
    n = int(p.stdout.strip().splitlines()[-1].split()[0])
    assert n == len(p.stdout.strip().splitlines()) - 2 > 0
    items = U.unmet(results=CASE / "results.xml")
    assert p.stdout.strip() == U.report(items, results=CASE / "results.xml").strip()
    q = run("--results", str(CASE / "results.xml"), "--release")
    assert q.returncode == 1 and q.stdout == p.stdout
