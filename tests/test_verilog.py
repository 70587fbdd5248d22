# ------------------------------------------------------------------
# test_verilog.py    functions, models and their specify delays
# ------------------------------------------------------------------

import itertools
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from identicalvoter.models import liberty, verilog

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = ("idv_mai3_1", "idv_maj3_1")

SLEWS = (0.0186, 0.04, 0.09, 0.22, 0.7, 2.5074)
LOADS = (0.001, 0.004, 0.012, 0.035, 0.1, 0.3)

PATH = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);$", re.MULTILINE)


def specify_delays(text):
    return {(pin, output): (float(rise), float(fall)) for pin, output, rise, fall in PATH.findall(text)}


# ------------------------------------------------------------------
# Functions
# ------------------------------------------------------------------

@pytest.mark.parametrize("cell, inverted", [("idv_maj3_1", 0), ("idv_mai3_1", 1)])
def test_voter_functions(cell, inverted):
    model = verilog.read_model(ROOT / "cells" / f"{cell}.v", cell)
    assert (model.inputs, model.outputs) == (("A", "B", "C"), ("Y",))
    for levels in itertools.product((0, 1), repeat=3):
        majority = int(sum(levels) >= 2)
        assert verilog.evaluate(model.functions["Y"], dict(zip("ABC", levels))) == majority ^ inverted


def test_liberty_functions():
    assert verilog.liberty_function(verilog.parse_expression("(A & B) | (B & C) | (A & C)")) == "(A&B)|(B&C)|(A&C)"
    assert verilog.liberty_function(verilog.parse_expression("~((A & B) | C)")) == "!((A&B)|C)"
    assert verilog.liberty_function(verilog.parse_expression("~A & B ^ C")) == "(!A&B)^C"


@pytest.mark.parametrize("text", ["A &", "A B", "(A | B", "A + B"])
def test_bad_expressions(text):
    with pytest.raises(verilog.ModelError):
        verilog.parse_expression(text)


def test_register_refused():
    with pytest.raises(verilog.ModelError, match="only a combinational model"):
        verilog.read_model(CASES / "models_reg.v", "case_reg")


# ------------------------------------------------------------------
# Delays, from a library whose every entry differs
# ------------------------------------------------------------------

def entries(offset):
    return offset + np.add.outer(np.arange(6) * 0.1, np.arange(6) * 0.01)


def case_library():
    timing = []
    for pin, offset in zip("ABC", (1.0, 2.0, 3.0)):
        timing += [liberty.TimingArc(pin, "positive_unate", "X", entries(offset + 0.5), entries(0), entries(offset + 0.6), entries(0)),
                   liberty.TimingArc(pin, "positive_unate", "",  entries(offset),       entries(0), entries(offset + 0.2), entries(0))]
    output = liberty.OutputPin("Y", "(A&B)|(B&C)|(A&C)", 0.3, tuple(timing), ())
    inputs = tuple(liberty.InputPin(pin, (0.004,), (0.004,), 2.5074) for pin in "ABC")
    cell   = liberty.Cell("idv_maj3_1", 19.9584, (("A", 1.0),), inputs, (output,))
    return liberty.Library("identicalvoter_tt", 1.2, 25.0, SLEWS, LOADS, (cell,))


def test_delays_from_default_arc(tmp_path):
    path = tmp_path / "case.lib"
    liberty.write(case_library(), path)
    (written,) = verilog.write_models(["idv_maj3_1"], ROOT / "cells", path, tmp_path)
    text = written.read_text()

    # first slew and second load: row 0, column 1 of each default arc
    row, column = SLEWS.index(0.0186), LOADS.index(0.004)
    assert (row, column) == (0, 1)
    expected = {(pin, "Y"): (round(entries(offset)[row, column], 3), round(entries(offset + 0.2)[row, column], 3))
                for pin, offset in zip("ABC", (1.0, 2.0, 3.0))}
    assert specify_delays(text) == expected
    assert expected[("A", "Y")] == (1.01, 1.21)

    assert "// Written by identicalvoter.models.verilog from" in text
    assert "assign Y = (A & B) | (B & C) | (A & C);" in text


def test_point_off_the_index_fails():
    library = parse_liberty(liberty.library_text(case_library()))
    with pytest.raises(verilog.ModelError, match="not a point of the index"):
        verilog.path_delays(library, "idv_maj3_1", load=0.005)


# ------------------------------------------------------------------
# Committed views
# ------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_committed_delays(cell):
    library = parse_liberty((ROOT / "lib" / "tt" / "identicalvoter_tt.lib").read_text())
    group   = library.get_group("cell", cell).get_group("pin", "Y")
    defaults = [timing for timing in group.get_groups("timing") if "when" not in timing]
    expected = {}
    for timing in defaults:
        pin = str(timing["related_pin"].value)
        row, column = SLEWS.index(0.0186), LOADS.index(0.004)
        expected[pin, "Y"] = tuple(round(float(timing.get_group(kind).get_array("values")[row, column]), 3)
                                   for kind in ("cell_rise", "cell_fall"))
    assert sorted(expected) == [("A", "Y"), ("B", "Y"), ("C", "Y")]
    assert specify_delays((ROOT / "verilog" / f"{cell}.v").read_text()) == expected
