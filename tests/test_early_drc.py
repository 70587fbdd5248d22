# ------------------------------------------------------------------
# test_early_drc.py    routing violations at register pins
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from identicalvoter.block import early_drc
from identicalvoter.block.early_drc import EarlyError

CASES = Path(__file__).resolve().parent / "cases"


def found_boxes():
    violations = early_drc.read_report(CASES / "early_drc.rpt")
    shapes     = early_drc.read_pins(CASES / "early_pins.txt")
    return [violation.box for violation, _ in early_drc.at_pins(violations, shapes)]


# The first violation names reg_b as a source, far from its pin. The second lies
# 0.49 um right of the pin D of reg_a and counts, the third 0.51 um above the same
# pin and does not. The fourth lies 0.51 um past the end of the Metal3 pin CLK.
def test_violations_at_the_reach_limit():
    assert found_boxes() == [(70.0, 70.0, 70.1, 70.1), (10.69, 10.5, 10.7, 10.6)]


def test_violation_just_inside_the_reach_counts():
    violations = early_drc.read_report(CASES / "early_drc.rpt")
    shapes     = early_drc.read_pins(CASES / "early_pins.txt")
    assert len(early_drc.at_pins(violations, shapes, reach=0.52)) == 4


LOGS = ["--flow-log", str(CASES / "early_route_flow.log"), "--early-log", str(CASES / "early_route_flow.log")]


def test_command_fails_on_a_violation_at_a_pin(capsys):
    assert early_drc.main([str(CASES / "early_drc.rpt"), str(CASES / "early_pins.txt"), *LOGS]) == 1
    assert "4 violations after the third pass, 2 of them at the pins of 2 registers" in capsys.readouterr().out


def test_clean_report_passes(tmp_path):
    (tmp_path / "clean.rpt").write_text("")
    assert early_drc.main([str(tmp_path / "clean.rpt"), str(CASES / "early_pins.txt"), *LOGS]) == 0


# ------------------------------------------------------------------
# Passes of the rerun against the flow's
# ------------------------------------------------------------------

def test_pass_counts_of_a_log():
    assert early_drc.pass_counts(CASES / "early_route_flow.log") == [40, 7, 0]


# The second pass left 7 violations in the flow and 8 in the rerun, so the rerun is
# not the flow's routing and its report is not judged, in either order.
@pytest.mark.parametrize("swap", [False, True])
def test_rerun_that_differs_from_the_flow_fails(tmp_path, swap):
    logs = [CASES / "early_route_flow.log", CASES / "early_route_other.log"]
    flow, early = reversed(logs) if swap else logs
    with pytest.raises(EarlyError, match="the rerun left"):
        early_drc.same_passes(flow, early)
    (tmp_path / "clean.rpt").write_text("")
    assert early_drc.main([str(tmp_path / "clean.rpt"), str(CASES / "early_pins.txt"),
                           "--flow-log", str(flow), "--early-log", str(early)]) == 1


def test_log_with_too_few_passes_fails(tmp_path):
    (tmp_path / "short.log").write_text("[INFO DRT-0199]   Number of violations = 40.\n")
    with pytest.raises(EarlyError, match="reports 1 passes, not 3"):
        early_drc.pass_counts(tmp_path / "short.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(EarlyError, match="cannot be read"):
        early_drc.pass_counts(tmp_path / "none.log")


def test_missing_report_fails(tmp_path):
    with pytest.raises(EarlyError, match="cannot be read"):
        early_drc.read_report(tmp_path / "none.rpt")


def test_garbled_report_fails():
    with pytest.raises(EarlyError, match="not a violation"):
        early_drc.read_report(CASES / "early_drc_garbled.rpt")


def test_block_without_registers_fails(tmp_path):
    (tmp_path / "pins.txt").write_text("")
    with pytest.raises(EarlyError, match="no register pin"):
        early_drc.read_pins(tmp_path / "pins.txt")


def test_garbled_pin_fails(tmp_path):
    (tmp_path / "pins.txt").write_text("reg_a\tidv_dfftmr_1\tD\tMetal1\t10\tten\t10.2\t11\n")
    with pytest.raises(EarlyError, match="not a pin shape"):
        early_drc.read_pins(tmp_path / "pins.txt")
