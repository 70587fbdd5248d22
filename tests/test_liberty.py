# ------------------------------------------------------------------
# test_liberty.py    writer round trip through liberty-parser
# ------------------------------------------------------------------

import numpy as np
import pytest
from liberty.parser import parse_liberty

from identicalvoter.models import liberty

SLEWS = (0.0186, 0.04, 0.09, 0.22, 0.7, 2.5074)
LOADS = (0.001, 0.004, 0.012, 0.035, 0.1, 0.3)


def grid(offset):
    return offset + np.arange(36).reshape(6, 6) * 1.234567e-3


def case_library():
    timing = (
        liberty.TimingArc("A", "positive_unate", "!B&C", grid(0.1), grid(0.2), grid(0.3), grid(0.4)),
        liberty.TimingArc("A", "positive_unate", "",     grid(0.5), grid(0.6), grid(0.7), grid(0.8)),
    )
    power  = (liberty.PowerArc("A", "!B&C", grid(0.001), grid(-0.002)),)
    inputs = (liberty.InputPin("A", (0.0041, 0.0043), (0.0040, 0.0044), 2.5074),)
    output = liberty.OutputPin("Y", "(A&B)|(B&C)|(A&C)", 0.3, timing, power)
    cell   = liberty.Cell("case_maj3_1", 19.9584, (("!A&!B&!C", 168.148), ("A&B&C", 169.453)), inputs, (output,))
    return liberty.Library("case_tt", 1.2, 25.0, SLEWS, LOADS, (cell,))


# Values are written to six significant digits, so they come back within half a unit of the sixth.
RELATIVE = 5e-6


def text(value):
    return str(getattr(value, "value", value))


def table(group, kind):
    return group.get_group(kind).get_array("values")


# ------------------------------------------------------------------
# Round trip
# ------------------------------------------------------------------

def test_header():
    library = parse_liberty(liberty.library_text(case_library()))
    assert library.group_name == "library" and library.args == ["case_tt"]
    units = {key: text(library[key]) for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit")}
    assert units == {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1uA", "leakage_power_unit": "1pW"}
    assert [text(value) for value in library["capacitive_load_unit"]] == ["1", "pf"]
    thresholds = {attribute.name: attribute.value for attribute in library.attributes if "threshold_pct" in attribute.name}
    assert thresholds == {
        "input_threshold_pct_fall":      50, "input_threshold_pct_rise":      50,
        "output_threshold_pct_fall":     50, "output_threshold_pct_rise":     50,
        "slew_lower_threshold_pct_fall": 20, "slew_lower_threshold_pct_rise": 20,
        "slew_upper_threshold_pct_fall": 80, "slew_upper_threshold_pct_rise": 80,
    }
    assert (library["nom_voltage"], library["nom_temperature"]) == (1.2, 25)
    assert [[text(word) for word in value] for value in library.get_attributes("voltage_map")] == [["VDD", "1.2"], ["VSS", "0"]]
    assert "written by identicalvoter.models.liberty" in text(library["comment"])


def test_cell():
    library = parse_liberty(liberty.library_text(case_library()))
    cell    = library.get_group("cell", "case_maj3_1")
    assert cell["area"] == pytest.approx(19.9584)
    assert cell["cell_leakage_power"] == pytest.approx((168.148 + 169.453) / 2, rel=RELATIVE)
    assert [(text(group["when"]), group["value"]) for group in cell.get_groups("leakage_power")] == \
        [("!A&!B&!C", 168.148), ("A&B&C", 169.453)]
    assert [text(group.args[0]) for group in cell.get_groups("pg_pin")] == ["VDD", "VSS"]

    pin = cell.get_group("pin", "A")
    assert pin["rise_capacitance"] == pytest.approx(0.0042)
    assert pin["fall_capacitance"] == pytest.approx(0.0042)
    assert pin["capacitance"] == pytest.approx(0.0042)
    assert [float(text(value)) for value in pin["rise_capacitance_range"]] == [0.0041, 0.0043]


def test_tables():
    library = parse_liberty(liberty.library_text(case_library()))
    output  = library.get_group("cell", "case_maj3_1").get_group("pin", "Y")
    assert text(output["function"]) == "(A&B)|(B&C)|(A&C)"

    timings = output.get_groups("timing")
    assert [text(group["when"]) if "when" in group else "" for group in timings] == ["!B&C", ""]
    for group, offsets in zip(timings, ((0.1, 0.2, 0.3, 0.4), (0.5, 0.6, 0.7, 0.8))):
        assert text(group["related_pin"]) == "A"
        assert group["timing_sense"] == "positive_unate"
        for kind, offset in zip(("cell_rise", "rise_transition", "cell_fall", "fall_transition"), offsets):
            assert np.allclose(table(group, kind), grid(offset), rtol=RELATIVE, atol=0)
            assert np.allclose(group.get_group(kind).get_array("index_1")[0], SLEWS)
            assert np.allclose(group.get_group(kind).get_array("index_2")[0], LOADS)

    power = output.get_group("internal_power")
    assert text(power["when"]) == "!B&C"
    assert np.allclose(table(power, "rise_power"), grid(0.001), rtol=RELATIVE, atol=0)
    assert np.allclose(table(power, "fall_power"), grid(-0.002), rtol=RELATIVE, atol=0)


def test_same_text_twice():
    assert liberty.library_text(case_library()) == liberty.library_text(case_library())


def test_table_of_wrong_shape_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.table("cell_rise", liberty.DELAY_TEMPLATE, SLEWS, LOADS, np.zeros((5, 6)))
    with pytest.raises(liberty.LibertyError):
        liberty.table("cell_rise", liberty.DELAY_TEMPLATE, SLEWS, LOADS, np.full((6, 6), np.nan))


# ------------------------------------------------------------------
# Footprint and dont_use
# ------------------------------------------------------------------

def test_footprint_and_dont_use_written():
    library = case_library()
    cell    = liberty.Cell(*[getattr(library.cells[0], name) for name in ("name", "area", "leakage", "inputs", "outputs")],
                           footprint="case_tfilt", dont_use=True)
    parsed  = parse_liberty(liberty.library_text(liberty.Library("case_tt", 1.2, 25.0, SLEWS, LOADS, (cell,))))
    group   = parsed.get_group("cell")
    assert text(group["cell_footprint"]) == "case_tfilt"
    assert text(group["dont_use"]) == "true"


def test_plain_cell_has_no_footprint_or_dont_use():
    group = parse_liberty(liberty.library_text(case_library())).get_group("cell")
    assert group["cell_footprint"] is None and group["dont_use"] is None
