# ------------------------------------------------------------------
# test_generator_speed.py    generator of the tree against a baseline
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from identicalvoter.studies import generator_speed
from identicalvoter.studies.generator_speed import Build
from identicalvoter.studies.reports import CompareError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# The two build reports in tests/cases were written by identicalvoter.layout.build for
# this tree in `make bench-generate` at commit 507097d, and copied there unchanged.


# ------------------------------------------------------------------
# Build reports
# ------------------------------------------------------------------

def test_report_of_a_cell():
    found = generator_speed.read_report(CASES / "build_report_maj3.txt", "idv_maj3_1")
    assert found == Build("idv_maj3_1", 5.28, 5, 107.5, None, 81)


# Orders are counted over the slices, and the costs of the slices are summed.
def test_report_of_a_cell_of_slices():
    found = generator_speed.read_report(CASES / "build_report_dfftmr.txt", "idv_dfftmr_1")
    assert (found.orders, found.seconds, found.final_cost) == (12, 701.1, 74 + 245)


@pytest.mark.parametrize("line", ["first cost  95\n", "first cost  95, the sum over the solved slices\n"])
def test_first_cost_is_read_where_given(tmp_path, line):
    path = tmp_path / "report.txt"
    path.write_text((CASES / "build_report_maj3.txt").read_text() + line)
    assert generator_speed.read_report(path, "idv_maj3_1").first_cost == 95


@pytest.mark.parametrize("old, new, message", [
    ("all solves                         107.5 s", "all solves                         x s", "as 'x'"),
    ("cpu time    all solves                         107.5 s\n", "", "0 values of the CPU time"),
    ("cost 81", "cost none", "no routing cost"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    text = (CASES / "build_report_maj3.txt").read_text()
    assert old in text
    path = tmp_path / "report.txt"
    path.write_text(text.replace(old, new))
    with pytest.raises(CompareError, match=message):
        generator_speed.read_report(path, "idv_maj3_1")


def test_missing_report_fails(tmp_path):
    with pytest.raises(CompareError, match="cannot be read"):
        generator_speed.read_report(tmp_path / "missing.txt", "idv_maj3_1")


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def test_ratio_is_the_tree_over_the_baseline():
    results = {("idv_maj3_1", "tree"): Build("idv_maj3_1", 5.28, 1, 20.0, 95, 81),
               ("idv_maj3_1", "baseline"): Build("idv_maj3_1", 5.28, 5, 80.0, None, 81)}
    text = generator_speed.render(results, ["idv_maj3_1"], "b028d98", "python -m x", "077c03d")
    assert "| idv_maj3_1 | 5.28 / 5.28 | 1 / 5 | 20.0 / 80.0 | 0.25 | 20 | yes | 95 / not reported | 81 / 81 |" in text
    assert "at commit 077c03d" in text


# The target of idv_maj3_1 is 20 s, so 20.1 s misses it.
def test_time_just_past_the_target_is_a_miss():
    results = {("idv_maj3_1", "tree"): Build("idv_maj3_1", 5.28, 1, 20.1, 95, 81),
               ("idv_maj3_1", "baseline"): Build("idv_maj3_1", 5.28, 5, 80.0, None, 81)}
    text = generator_speed.render(results, ["idv_maj3_1"], "b028d98", "python -m x", "077c03d")
    assert "| 20.1 / 80.0 | 0.25 | 20 | no |" in text


def test_cell_without_target_fails():
    results = {("cell_nand2", "tree"): Build("cell_nand2", 2.40, 1, 1.0, 5, 5),
               ("cell_nand2", "baseline"): Build("cell_nand2", 2.40, 1, 1.0, None, 5)}
    with pytest.raises(CompareError, match="no target"):
        generator_speed.render(results, ["cell_nand2"], "b028d98", "python -m x", "077c03d")


def test_unknown_baseline_fails(tmp_path):
    with pytest.raises(CompareError, match="git archive nokit"):
        generator_speed.export("nokit", tmp_path / "tree")
