# ------------------------------------------------------------------
# test_register_views.py    flip-flop Liberty groups and Verilog checks
# ------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from identicalvoter.models import liberty, sequential, verilog
from identicalvoter.models.tasks import LOADS, SLEWS

ROOT  = Path(__file__).resolve().parent.parent
CELL  = "idv_dfftmr_1"
MODEL = ROOT / "cells" / f"{CELL}.v"


# ------------------------------------------------------------------
# Register models
# ------------------------------------------------------------------

def test_flipflop_model_is_read_as_a_register():
    register = verilog.read_register(MODEL, CELL)
    assert (register.clock, register.data, register.states) == ("CLK", "D", ("copy1", "copy2", "copy3"))
    assert verilog.stored_function(register, "Q") == "IQ"
    assert verilog.is_register(MODEL) and not verilog.is_register(ROOT / "cells" / "idv_maj3_1.v")


@pytest.mark.parametrize("body, message", [
    ("reg a, b;\n always @(posedge CLK) begin a <= D; end\n assign Q = a & b;", "store one input into each reg"),
    ("reg a;\n always @(posedge CLK) begin a <= D; a <= CLK; end\n assign Q = a;", "store one input into each reg"),
    ("reg a;\n always @(negedge CLK) a <= D;\n assign Q = a;", "one always @\\(posedge"),
    ("reg a;\n always @(posedge CLK) a <= D;\n assign Q = D;", "no regs"),
    ("reg a, b;\n always @(posedge CLK) begin a <= D; b <= D; end\n assign Q = a ^ b;", None),
])
def test_malformed_register_models_fail(tmp_path, body, message):
    path = tmp_path / "case.v"
    path.write_text(f"module case_ff (D, CLK, Q);\n input D, CLK;\n output Q;\n {body}\nendmodule\n")
    if message is None:
        register = verilog.read_register(path, "case_ff")
        with pytest.raises(verilog.ModelError, match="when every reg stores"):
            verilog.stored_function(register, "Q")
        return
    with pytest.raises(verilog.ModelError, match=message):
        verilog.read_register(path, "case_ff")


def test_inverted_output_is_iqn(tmp_path):
    path = tmp_path / "case.v"
    path.write_text("module case_ff (D, CLK, QN);\n input D, CLK;\n output QN;\n reg a;\n"
                    " always @(posedge CLK) a <= D;\n assign QN = ~a;\nendmodule\n")
    assert verilog.stored_function(verilog.read_register(path, "case_ff"), "QN") == "IQN"


# ------------------------------------------------------------------
# Liberty, from a cell whose every entry differs
# ------------------------------------------------------------------

def grid(offset, shape):
    return offset + np.arange(np.prod(shape)).reshape(shape) * 0.001


def case_cell():
    clock_shape = (len(sequential.CLOCK_SLEWS), len(LOADS))
    constraint  = (len(sequential.DATA_SLEWS), len(sequential.CONSTRAINT_CLOCK_SLEWS))
    passive     = (len(sequential.CLOCK_SLEWS),)
    arc   = liberty.TimingArc("CLK", "non_unate", "", grid(0.30, clock_shape), grid(0.02, clock_shape),
                              grid(0.28, clock_shape), grid(0.02, clock_shape), timing_type="rising_edge",
                              template=liberty.CLOCK_DELAY_TEMPLATE)
    power = liberty.PowerArc("CLK", "", grid(0.09, clock_shape), grid(0.08, clock_shape),
                             template=liberty.CLOCK_POWER_TEMPLATE)
    checks = (liberty.Constraint("CLK", "setup_rising", grid(-0.012, constraint), grid(0.023, constraint)),
              liberty.Constraint("CLK", "hold_rising", grid(0.052, constraint), grid(-0.002, constraint)))
    data  = liberty.InputPin("D", (0.009, 0.024), (0.009, 0.024), 0.5, timing=checks,
                             power=(liberty.InputPower("CLK", grid(-0.004, passive), grid(0.004, passive)),))
    clock = liberty.InputPin("CLK", (0.011,), (0.011,), 0.5, clock=True,
                             timing=(liberty.PulseWidth("CLK", 0.130, 0.112),),
                             power=(liberty.InputPower("", grid(0.03, passive), grid(0.04, passive)),))
    output = liberty.OutputPin("Q", "IQ", 0.3, (arc,), (power,))
    return liberty.Cell(CELL, 154.224, (("!CLK&!D&!Q", 925.0), ("CLK&D&Q", 897.0)), (data, clock), (output,),
                        footprint="idv_dfftmr", flipflop=liberty.FlipFlop("CLK", "D"))


def case_library():
    return liberty.Library("identicalvoter_tt", 1.2, 25.0, SLEWS, LOADS, (case_cell(),), sequential.CLOCK_SLEWS,
                           (sequential.DATA_SLEWS, sequential.CONSTRAINT_CLOCK_SLEWS))


def test_flipflop_groups_read_back():
    parsed = parse_liberty(liberty.library_text(case_library()))
    cell   = parsed.get_group("cell", CELL)
    state  = cell.get_groups("ff")[0]
    assert str(state["clocked_on"].value) == "CLK" and str(state["next_state"].value) == "D"

    clock = cell.get_group("pin", "CLK")
    assert str(clock["clock"]) == "true"
    (width,) = clock.get_groups("timing")
    assert str(width["timing_type"]) == "min_pulse_width"
    assert float(width.get_group("rise_constraint").get_array("values").flat[0]) == pytest.approx(0.130)
    assert float(width.get_group("fall_constraint").get_array("values").flat[0]) == pytest.approx(0.112)

    setup = [timing for timing in cell.get_group("pin", "D").get_groups("timing")
             if str(timing["timing_type"]) == "setup_rising"][0]
    table = setup.get_group("rise_constraint")
    assert np.allclose(table.get_array("index_1")[0], sequential.DATA_SLEWS)
    assert np.allclose(table.get_array("index_2")[0], sequential.CONSTRAINT_CLOCK_SLEWS)
    assert np.allclose(table.get_array("values"), grid(-0.012, (2, 2)))

    delay = cell.get_group("pin", "Q").get_groups("timing")[0].get_group("cell_rise")
    assert np.allclose(delay.get_array("index_1")[0], sequential.CLOCK_SLEWS)


def test_library_without_clock_slews_refuses_a_flipflop():
    library = liberty.Library("identicalvoter_tt", 1.2, 25.0, SLEWS, LOADS, (case_cell(),))
    with pytest.raises(liberty.LibertyError, match="no indices"):
        liberty.library_text(library)


# ------------------------------------------------------------------
# Verilog with timing checks
# ------------------------------------------------------------------

def test_timing_checks_from_the_tables(tmp_path):
    path = tmp_path / "case.lib"
    liberty.write(case_library(), path)
    (written,) = verilog.write_models([CELL], ROOT / "cells", path, tmp_path)
    text = written.read_text()

    # first clock slew and second load of the CLK to Q tables, first slews of the checks
    row, column = sequential.CLOCK_SLEWS.index(0.0186), LOADS.index(0.004)
    rise, fall = grid(0.30, (6, 6))[row, column], grid(0.28, (6, 6))[row, column]
    assert f"(posedge CLK => (Q +: D)) = ({rise:.3f}, {fall:.3f});" in text
    assert "$setuphold(posedge CLK, posedge D, -0.012, 0.052);" in text
    assert "$setuphold(posedge CLK, negedge D, 0.023, -0.002);" in text
    assert "$width(posedge CLK, 0.130);" in text
    assert "$width(negedge CLK, 0.112);" in text
    assert re.search(r"always @\(posedge CLK\) begin\s+copy1 <= D;", text)


def test_window_without_width_fails(tmp_path):
    cell = case_cell()
    data, clock = cell.inputs
    closed = liberty.Constraint("CLK", "hold_rising", grid(0.011, (2, 2)), grid(-0.002, (2, 2)))
    data   = liberty.InputPin("D", (0.009,), (0.009,), 0.5, timing=(data.timing[0], closed))
    cell   = liberty.Cell(CELL, cell.area, cell.leakage, (data, clock), cell.outputs, flipflop=cell.flipflop)
    library = liberty.Library("identicalvoter_tt", 1.2, 25.0, SLEWS, LOADS, (cell,), sequential.CLOCK_SLEWS,
                              (sequential.DATA_SLEWS, sequential.CONSTRAINT_CLOCK_SLEWS))
    path = tmp_path / "case.lib"
    liberty.write(library, path)
    with pytest.raises(verilog.ModelError, match="leave no window"):
        verilog.write_models([CELL], ROOT / "cells", path, tmp_path)


def test_missing_check_fails(tmp_path):
    cell  = case_cell()
    data, clock = cell.inputs
    clock = liberty.InputPin("CLK", (0.011,), (0.011,), 0.5, clock=True)
    cell  = liberty.Cell(CELL, cell.area, cell.leakage, (data, clock), cell.outputs, flipflop=cell.flipflop)
    library = liberty.Library("identicalvoter_tt", 1.2, 25.0, SLEWS, LOADS, (cell,), sequential.CLOCK_SLEWS,
                              (sequential.DATA_SLEWS, sequential.CONSTRAINT_CLOCK_SLEWS))
    path = tmp_path / "case.lib"
    liberty.write(library, path)
    with pytest.raises(verilog.ModelError, match="no high, low check"):
        verilog.write_models([CELL], ROOT / "cells", path, tmp_path)
