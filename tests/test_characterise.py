# ------------------------------------------------------------------
# test_characterise.py    side states, senses and the default arc
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from identicalvoter.models import characterise, liberty, verilog
from identicalvoter.models.characterise import CharacterisationError, LOADS, SLEWS, side_states, slowest, when

ROOT = Path(__file__).resolve().parent.parent


def model(cell):
    return verilog.read_model(ROOT / "cells" / f"{cell}.v", cell)


# ------------------------------------------------------------------
# Side states
# ------------------------------------------------------------------

def test_majority_side_states():
    found = {pin: [(when(side), high) for side, high in side_states(model("idv_maj3_1"), pin, "Y")] for pin in "ABC"}
    assert found == {
        "A": [("!B&C", 1), ("B&!C", 1)],
        "B": [("!A&C", 1), ("A&!C", 1)],
        "C": [("!A&B", 1), ("A&!B", 1)],
    }


def test_senses():
    assert characterise.sense(model("idv_maj3_1"), "B", "Y") == "positive_unate"
    assert characterise.sense(model("idv_mai3_1"), "B", "Y") == "negative_unate"


def test_binate_arc_fails():
    binate = verilog.Model("case_xor", ("A", "B", "Y"), ("A", "B"), ("Y",), {"Y": "A ^ B"},
                           {"Y": verilog.parse_expression("A ^ B")})
    with pytest.raises(CharacterisationError, match="not unate"):
        characterise.sense(binate, "A", "Y")


# ------------------------------------------------------------------
# Default arc
# ------------------------------------------------------------------

def arc(when_text, rise, fall):
    grid = np.ones((len(SLEWS), len(LOADS)))
    return liberty.TimingArc("A", "positive_unate", when_text, cell_rise=rise * grid, rise_transition=rise * grid / 2,
                             cell_fall=fall * grid, fall_transition=fall * grid / 2)


# The side state that is slower on the rise is faster on the fall, and one entry turns the order round.
@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_side_state(reverse):
    first, second = arc("!B&C", 0.10, 0.30), arc("B&!C", 0.20, 0.25)
    first.cell_rise[2, 3] = 0.50
    arcs = [second, first] if reverse else [first, second]

    default = slowest(arcs)
    expected_rise = np.full((len(SLEWS), len(LOADS)), 0.20)
    expected_rise[2, 3] = 0.50
    assert default.when == ""
    assert np.array_equal(default.cell_rise, expected_rise)
    assert np.array_equal(default.cell_fall, np.full((len(SLEWS), len(LOADS)), 0.30))
    assert np.array_equal(default.rise_transition, np.full((len(SLEWS), len(LOADS)), 0.10))
    assert np.array_equal(default.fall_transition, np.full((len(SLEWS), len(LOADS)), 0.15))


def test_slowest_of_other_pins_fails():
    other = liberty.TimingArc("B", "positive_unate", "A&!C", *[np.zeros((len(SLEWS), len(LOADS)))] * 4)
    with pytest.raises(CharacterisationError):
        slowest([arc("!B&C", 0.1, 0.1), other])


def test_single_input_arc_is_the_default():
    only = arc("", 0.1, 0.2)
    assert characterise.with_default([only]) == [only]


def test_side_states_get_a_default():
    arcs = characterise.with_default([arc("B", 0.1, 0.2), arc("!B", 0.3, 0.1)])
    assert [entry.when for entry in arcs] == ["B", "!B", ""]


# ------------------------------------------------------------------
# Indices
# ------------------------------------------------------------------

def test_indices_span_the_kit():
    assert (len(SLEWS), len(LOADS)) == (6, 6)
    assert (SLEWS[0], SLEWS[-1]) == (0.0186, 2.5074)
    assert (LOADS[0], LOADS[-1]) == (0.001, 0.3)
    assert list(SLEWS) == sorted(SLEWS) and list(LOADS) == sorted(LOADS)

    # dense at the low end: the kit's first slew interval, 18.6 ps to 96.6 ps, holds three points
    assert sum(SLEWS[0] <= slew <= 0.0966 for slew in SLEWS) == 3


# ------------------------------------------------------------------
# Liberty attributes of a recipe
# ------------------------------------------------------------------

def test_filter_recipe_attributes():
    attributes = characterise.recipe_attributes(ROOT / "cells" / "idv_tfilt_s_1.py", "idv_tfilt_s_1")
    assert attributes == {"footprint": "idv_tfilt_s", "dont_use": True}


def test_voter_recipe_has_its_footprint():
    attributes = characterise.recipe_attributes(ROOT / "cells" / "idv_maj3_1.py", "idv_maj3_1")
    assert attributes == {"footprint": "idv_maj3", "dont_use": False}


def test_plain_recipe_has_no_attributes():
    attributes = characterise.recipe_attributes(ROOT / "tests" / "cases" / "cell_nand2.py", "cell_nand2")
    assert attributes == {"footprint": None, "dont_use": False}


def test_recipe_footprint_of_two_words_fails():
    with pytest.raises(characterise.CharacterisationError, match="no plain name"):
        characterise.recipe_attributes(ROOT / "tests" / "cases" / "recipe_bad_footprint.py", "case")


def test_recipe_dont_use_as_text_fails():
    with pytest.raises(characterise.CharacterisationError, match="not True or False"):
        characterise.recipe_attributes(ROOT / "tests" / "cases" / "recipe_bad_dont_use.py", "case")


def test_missing_recipe_fails():
    with pytest.raises(characterise.CharacterisationError, match="no recipe"):
        characterise.recipe_attributes(ROOT / "tests" / "cases" / "no_such_recipe.py", "case")
