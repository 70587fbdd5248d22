# ------------------------------------------------------------------
# test_slices.py    flip-flop composition from routed slices
# ------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from identicalvoter.layout import build, netlist, slices
from identicalvoter.layout.grid import build_grid
from identicalvoter.layout.recipe import load_recipe
from identicalvoter.layout.rules import Rules

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


@pytest.fixture(scope="module")
def rules():
    return Rules.load()


@pytest.fixture(scope="module")
def built(rules):
    top, subckts = netlist.read_all(CASES / "cell_slices.spice", "cell_slices")
    recipe = load_recipe(CASES / "cell_slices.py")
    return slices.build_slices("cell_slices", top, subckts, recipe, rules, build.solve, build.SETTINGS,
                               build_grid(rules))


# ------------------------------------------------------------------
# Band nets and slice order
# ------------------------------------------------------------------

def test_band_nets_of_the_register():
    top, _ = netlist.read_all(CELLS / "idv_dfftmr_1.spice", "idv_dfftmr_1")
    homes  = slices.pin_homes(top)
    assert homes == {"D": "xi", "CLK": "pins", "Q": "xv"}
    assert slices.band_nets(top, homes) == {
        "xi": {"db"}, "x1": {"db", "CLK", "x1_s"}, "x2": {"db", "CLK", "x2_s"}, "x3": {"db", "CLK", "x3_s"},
        "xv": {"x1_s", "x2_s", "x3_s"}, "pins": {"CLK"}}


def test_voter_lies_between_copies():
    tapped = {"x1": {"D", "x1_s"}, "x2": {"D", "x2_s"}, "x3": {"D", "x3_s"}, "xv": {"x1_s", "x2_s", "x3_s"},
              "pins": {"D"}}
    order = slices.orders_by_length(list(tapped), tapped)[0]
    assert order.index("xv") not in (0, 4)


# ------------------------------------------------------------------
# Pairs of band nets in a slice
# ------------------------------------------------------------------

REGISTER = {"x1": {"D", "x1_s"}, "x2": {"D", "x2_s"}, "x3": {"D", "x3_s"}, "xv": {"x1_s", "x2_s", "x3_s"},
            "pins": {"D"}}


def test_nets_to_opposite_sides_may_share_a_row():
    apart, ordered = slices.slice_pairs(["pins", "x1", "x2", "xv", "x3"], REGISTER, "xv")
    assert ordered == [("x1_s", "x3_s"), ("x2_s", "x3_s")]
    assert apart == [("x1_s", "x2_s")]


def test_reversed_order_reverses_the_pairs():
    _, ordered = slices.slice_pairs(["x3", "xv", "x2", "x1", "pins"], REGISTER, "xv")
    assert ordered == [("x3_s", "x1_s"), ("x3_s", "x2_s")]


# In x2 the data net ends at the left and x2_s leaves to the right, but in x1 they
# pass each other, so the one problem of both copies keeps them apart.
def test_copies_share_the_strictest_pairs():
    tapped = {"pins": {"D"}, "x1": {"D", "a"}, "x2": {"D", "b"}, "xv": {"a", "b"}}
    pieces = {name: slices.Piece(instance=name, subckt="buffer", nets={"A": "D", "Y": net}, solved=None)
              for name, net in (("x1", "a"), ("x2", "b"))}
    order = ["pins", "x1", "x2", "xv"]
    assert slices.slice_pairs(order, tapped, "x2") == ([], [("D", "b")])
    assert slices.port_pairs(order, tapped, pieces, "buffer") == ((("A", "Y"),), ())


# ------------------------------------------------------------------
# Band rows
# ------------------------------------------------------------------

def test_nets_that_meet_take_rows_a_pitch_apart():
    tapped = {"a": {"P", "R"}, "b": {"P", "R"}}
    feasible, solution = slices.feasible_rows(["a", "b"], tapped, {"P": {3}}, 2, 9)
    assert feasible == {"P": {3}, "R": {0, 1, 5, 6, 7, 8}}
    assert abs(solution["P"] - solution["R"]) >= 2


def test_nets_that_meet_on_close_rows_fail_to_pack():
    tapped = {"a": {"P", "R"}, "b": {"P", "R"}}
    with pytest.raises(slices.SliceError, match="no rows a pitch apart"):
        slices.feasible_rows(["a", "b"], tapped, {"P": {2}, "R": {3}}, 2, 9)


def test_nets_end_to_end_share_a_row_when_packed():
    tapped = {"a": {"P"}, "h": {"P", "R"}, "b": {"R"}}
    _, solution = slices.feasible_rows(["a", "h", "b"], tapped, {"P": {3}, "R": {3}}, 2, 9)
    assert solution == {"P": 3, "R": 3}


def test_net_without_a_common_row_fails():
    with pytest.raises(slices.SliceError, match="no common row"):
        slices.feasible_rows(["a", "b"], {"a": {"P"}, "b": {"P"}}, {"P": set()}, 2, 9)


# ------------------------------------------------------------------
# Slice of pins
# ------------------------------------------------------------------

# On the rows next to the rails a via landing lies flat, so that it keeps its space to the rail.
def test_pins_stand_about_their_rows(rules):
    grid = build_grid(rules)
    plan, routing, drawing = slices.draw_pins(["D", "CLK"], {"D": 1, "CLK": 7}, grid, rules)
    assert routing.taps == [("D", 1, 1, True), ("CLK", 3, 7, True)]
    assert sorted(row for (column, row), net in routing.metal1.items() if net == "D") == [0, 1, 2, 3]
    assert sorted(row for (column, row), net in routing.metal1.items() if net == "CLK") == [5, 6, 7, 8]
    result = SimpleNamespace(subckt="pins", plan=plan, routing=routing, drawing=drawing)
    taps, _ = slices.find_taps(result, ["D", "CLK"], rules)
    assert {tap.row for tap in taps["D"]} == {0, 1, 2, 3} and {tap.row for tap in taps["CLK"]} == {5, 6, 7, 8}
    assert {tap.flat for tap in taps["D"] if tap.row == 0} == {True}
    assert {tap.flat for tap in taps["D"] if tap.row == 2} == {False}


# A lone contact landing holds less Metal1 than rule M1.d asks, so its tap grows along
# the column, and a landing on a long wire does not.
def test_lone_landing_is_too_small(rules):
    landing = slices.box(-0.105, -0.145, 0.105, 0.145)
    assert slices.too_small(landing, slices.box(-0.08, -0.13, 0.08, 0.13), rules)
    assert not slices.too_small(landing, slices.box(-0.08, -0.08, 1.2, 0.08), rules)


# ------------------------------------------------------------------
# Tap choice
# ------------------------------------------------------------------

def fake_piece(name, offset, taps, width=2.0):
    solved = SimpleNamespace(plan=SimpleNamespace(width=width), taps=taps, clashes=set())
    return slices.Piece(instance=name, subckt=name, nets={port: port for port in taps}, solved=solved, offset=offset)


def tap(net, row, via_x):
    return slices.Tap(net=net, row=row, x=via_x, y=0.52 + 0.34 * row, via_x=via_x)


@pytest.mark.parametrize("flip", [False, True])
def test_shorter_band_wins_in_both_orders(rules, flip):
    near, far = tap("P", 3, 1.8), tap("P", 3, 0.2)
    second = [far, near] if flip else [near, far]
    pieces = [fake_piece("a", 0.0, {"P": [tap("P", 3, 1.8)]}), fake_piece("b", 2.0, {"P": second})]
    band, reason = slices.solve_band(pieces, {"a": {"P"}, "b": {"P"}}, rules)
    assert reason == "sat"
    assert band.length == pytest.approx(0.4, abs=1e-6)


def test_nets_that_meet_on_close_rows_fail(rules):
    pieces = [fake_piece("a", 0.0, {"P": [tap("P", 3, 1.0)], "R": [tap("R", 4, 1.4)]}),
              fake_piece("b", 2.0, {"P": [tap("P", 3, 1.0)], "R": [tap("R", 4, 1.4)]})]
    band, reason = slices.solve_band(pieces, {"a": {"P", "R"}, "b": {"P", "R"}}, rules)
    assert band is None and reason == "unsat"


def test_nets_end_to_end_share_a_row(rules):
    pieces = [fake_piece("a", 0.0, {"P": [tap("P", 3, 1.0)]}),
              fake_piece("h", 2.0, {"P": [tap("P", 3, 0.3)], "R": [tap("R", 3, 1.7)]}),
              fake_piece("b", 4.0, {"R": [tap("R", 3, 1.0)]})]
    band, reason = slices.solve_band(pieces, {"a": {"P"}, "h": {"P", "R"}, "b": {"R"}}, rules)
    assert reason == "sat" and band.rows == {"P": 3, "R": 3}
    assert band.mirrored["h"] is False


def test_taps_on_different_rows_fail(rules):
    pieces = [fake_piece("a", 0.0, {"P": [tap("P", 3, 1.0)]}), fake_piece("b", 2.0, {"P": [tap("P", 5, 1.0)]})]
    band, reason = slices.solve_band(pieces, {"a": {"P"}, "b": {"P"}}, rules)
    assert band is None and reason == "unsat"


def test_router_taps_pass_the_space_check(built, rules):
    _, _, _, pieces, solved = built
    for result in solved:
        plan = result.plan
        for net, column, row, right in result.routing.taps:
            via_x = plan.x[column + 1 if right else column - 1]
            assert any(abs(found.x - plan.x[column]) < 1e-6 and found.row == row and abs(found.via_x - via_x) < 1e-6
                       for found in result.taps[net]), (result.subckt, net, column, row)


# ------------------------------------------------------------------
# Composed cell
# ------------------------------------------------------------------

def test_composed_cell_has_band_and_labels(built):
    drawing, band, _, pieces, solved = built
    assert len(solved) == 3
    assert {piece.instance for piece in pieces} == {"x1", "x2", "xv", "pins"}
    assert not drawing.shapes["Metal3.drawing"].is_empty()
    assert not drawing.shapes["Via2.drawing"].is_empty()
    assert set(band.rows) == {"D", "a", "b"}
    labels = {name for name, _, _ in drawing.labels}
    assert {"D", "Q", "VDD", "VSS", "x1_n", "x2_n"} <= labels
    for name, x, y in drawing.labels:
        if name.endswith("_n"):
            point = db.Point(round(x / 0.001), round(y / 0.001))
            assert drawing.nets[name].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1


def test_missing_storage_node_fails(built, rules):
    drawing, band, _, pieces, _ = built
    with pytest.raises(slices.SliceError, match="no Metal1 of storage node nothere"):
        slices.compose("cell_slices", pieces, band, rules, {"cell_slices_buffer": ("nothere",)})


def build_case(folder):
    command = [sys.executable, "-m", "identicalvoter.layout.build", "cell_slices", "--build", str(folder),
               "--cells-folder", str(CASES)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return folder / "gds" / "cell_slices.gds", folder / "lef" / "cell_slices.lef", folder / "reports" / "cell_slices.txt"


def test_build_writes_the_same_views_twice(tmp_path):
    first, second = build_case(tmp_path / "first"), build_case(tmp_path / "second")
    for one, other in zip(first[:2], second[:2]):
        assert one.read_bytes() == other.read_bytes(), one.name
    assert "LAYER Metal3 ;" in first[1].read_text()
    report = first[2].read_text()

    # The shared pin D holds its pads and its band row, and the obstructions hold every
    # cut but no metal of D.
    lef    = first[1].read_text()
    pin    = lef[lef.index("  PIN D"):lef.index("  END D")]
    hidden = lef[lef.index("  OBS"):lef.index("END cell_slices")]
    rows   = {layer: re.findall(r"RECT [\d. ]+;", pin.split(f"LAYER {layer} ;")[1].split("LAYER")[0])
              for layer in ("Metal2", "Metal3")}
    assert rows["Metal2"] and rows["Metal3"]
    assert "LAYER Via1 ;" in hidden and "LAYER Via2 ;" in hidden
    assert not any(rect in hidden for rects in rows.values() for rect in rects)
    assert "band        " in report and "cell_slices_nand for xv" in report
    assert "spacing     1.920 um between copies, at x1_n and x2_n" in report


def test_unknown_slice_setting_fails(rules):
    top, subckts = netlist.read_all(CASES / "cell_slices.spice", "cell_slices")
    recipe = SimpleNamespace(DIRECTIONS={"D": "input", "Q": "output"}, SLICES={"cell_slices_buffer": {"WIDER": 1}})
    with pytest.raises(slices.SliceError, match="unknown settings WIDER for cell_slices_buffer"):
        slices.build_slices("cell_slices", top, subckts, recipe, rules, build.solve, build.SETTINGS,
                            build_grid(rules))
