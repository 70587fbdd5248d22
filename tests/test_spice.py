# ------------------------------------------------------------------
# test_spice.py    ngspice outputs, good, garbled, empty and failed
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from identicalvoter.models import characterise, spice, verilog
from identicalvoter.models.characterise import CharacterisationError, Row, Subject, run_tasks

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
VECTORS = ["v(a)", "v(y)", "i(vvdd)"]
CORNER  = spice.Corner("tt", "tt", 1.2, 25.0)


# ------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------

def test_good_waves():
    waves = spice.read_waves(CASES / "models_waves_good.txt", VECTORS, 3e-9)
    assert len(waves.time) == 6
    edge = spice.measure_edge(waves, "v(a)", "v(y)", 1.2, 0.5e-9, 2.9e-9)
    assert (edge.delay, edge.transition, edge.rising) == (pytest.approx(0.3e-9), pytest.approx(0.18e-9), False)


@pytest.mark.parametrize("case, words", [
    ("models_waves_garbled.txt", "no number"),
    ("models_waves_torn.txt",    "has 3 columns, not 4"),
    ("models_waves_columns.txt", "has columns time v(y) v(a)"),
    ("models_waves_short.txt",   "short of"),
    ("models_waves_nan.txt",     "not finite"),
    ("models_waves_empty.txt",   "is empty"),
    ("models_waves_absent.txt",  "wrote no waveform"),
])
def test_bad_waves(case, words):
    with pytest.raises(spice.SimulationError, match=words.replace("(", r"\(").replace(")", r"\)")):
        spice.read_waves(CASES / case, VECTORS, 3e-9)


# ------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------

def test_printed_values():
    text = (CASES / "models_leakage_good.log").read_text()
    assert spice.printed_values(text, ["power0", "level0_y"]) == {"power0": 1.68148e-10, "level0_y": 5.2e-8}


def test_missing_measurement():
    text = (CASES / "models_leakage_missing.log").read_text()
    with pytest.raises(spice.SimulationError, match="no value for power0"):
        spice.printed_values(text, ["power0", "level0_y"])


def test_garbled_measurement():
    text = (CASES / "models_leakage_garbled.log").read_text()
    with pytest.raises(spice.SimulationError, match="no number"):
        spice.printed_values(text, ["power0", "level0_y"])


def test_empty_output():
    with pytest.raises(spice.SimulationError, match="no value"):
        spice.printed_values("", ["power0"])


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def test_error_line_fails(tmp_path, pdk_root):
    spice.write_spiceinit(tmp_path, pdk_root)
    with pytest.raises(spice.SimulationError, match="Undefined parameter"):
        spice.run((CASES / "models_error.sp").read_text(), tmp_path, "error")


def test_run_without_spiceinit(tmp_path):
    with pytest.raises(spice.SimulationError, match="no .spiceinit"):
        spice.run((CASES / "models_error.sp").read_text(), tmp_path, "error")


def test_error_lines():
    assert spice.log_errors("Doing analysis at TEMP = 25\nNo. of Data Rows : 316\n") == []
    assert spice.log_errors("Warning: singular matrix:  check node y\n") != []
    assert spice.log_errors("doAnalyses: TRAN:  Timestep too small\n") != []


# ------------------------------------------------------------------
# Failures reach the characterisation with cell, corner and arc
# ------------------------------------------------------------------

def subject(netlist):
    model = verilog.read_model(ROOT / "cells" / "idv_maj3_1.v", "idv_maj3_1")
    return Subject("idv_maj3_1", model, netlist, ("A", "B", "C", "Y", "VDD", "VSS"), 0.0)


def test_output_that_never_switches(tmp_path, pdk_root):
    task = Row(subject(CASES / "models_stuck.spice"), "A", "Y", (("B", 1), ("C", 0)), 0)
    with pytest.raises(CharacterisationError) as caught:
        run_tasks([task], CORNER, pdk_root, tmp_path, 1)
    message = str(caught.value)
    assert message.startswith("idv_maj3_1 at corner tt, arc A to Y when B&!C, slew 0.0186 ns: ")
    assert "not settled" in message


def test_netlist_without_the_cell(tmp_path, pdk_root):
    task = characterise.Leakage(subject(CASES / "models_other_cell.spice"))
    with pytest.raises(CharacterisationError, match=r"^idv_maj3_1 at corner tt, leakage: ngspice exit"):
        run_tasks([task], CORNER, pdk_root, tmp_path, 1)
