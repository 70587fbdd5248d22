# ------------------------------------------------------------------
# test_spacing.py    copy spacing measured from the GDS
# ------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from identicalvoter.layout import build, netlist
from identicalvoter.layout.recipe import load_recipe
from identicalvoter.layout.spacing import Spacing, SpacingError, measure, storage_labels

CASES = Path(__file__).parent / "cases"

# far below the database unit of 0.001 um
EXACT = 1e-9


def load_layouts():
    spec   = importlib.util.spec_from_file_location("spacing_layouts", CASES / "spacing_layouts.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layouts = load_layouts()
CELL    = layouts.CELL
TWO     = {"x1": ("x1_m", "x1_s"), "x2": ("x2_m", "x2_s")}


# ------------------------------------------------------------------
# Storage labels
# ------------------------------------------------------------------

def test_labels_of_the_test_slices():
    top, subckts = netlist.read_all(CASES / "cell_slices.spice", "cell_slices")
    labels = load_recipe(CASES / "cell_slices.py").LABELS
    assert storage_labels(labels, top, subckts) == {"x1": ("x1_n",), "x2": ("x2_n",)}


# A port node takes the net of the instance, as the composition labels it.
def test_port_node_takes_the_instance_net():
    top, subckts = netlist.read_all(CASES / "cell_slices.spice", "cell_slices")
    labels = {"cell_slices_buffer": ("n", "Y", "VDD")}
    assert storage_labels(labels, top, subckts) == {"x1": ("x1_n", "a"), "x2": ("x2_n", "b")}


def test_report_line():
    line = Spacing(distance=1.999, first="x1_m", second="x2_sb").report()
    assert line == "spacing     1.999 um between copies, at x1_m and x2_sb\n"


# ------------------------------------------------------------------
# Distances
# ------------------------------------------------------------------

# x1_m (0, 0)-(1, 1) to x2_m (1.3, 1.4)-(2.3, 2.4), corner to corner:
#   sqrt(0.3^2 + 0.4^2) = sqrt(0.09 + 0.16) = 0.5 um
# x1_s (0, 3)-(1, 4) to x2_s (1.6, 3)-(2.6, 4), edge to edge:
#   1.6 - 1.0 = 0.6 um, or 0.4 um if the gated Activ to 1.2 counted
# x1_s corner (1, 3) to x2_m corner (1.3, 2.4):
#   sqrt(0.3^2 + 0.6^2) = sqrt(0.45) = 0.671 um
# x1_m corner (1, 1) to x2_s corner (1.6, 3):
#   sqrt(0.6^2 + 2^2) = sqrt(4.36) = 2.088 um
def test_hand_worked_distance(tmp_path):
    found = measure(layouts.hand_worked(tmp_path / "case.gds"), CELL, TWO)
    assert found.distance == pytest.approx(math.sqrt(0.3 ** 2 + 0.4 ** 2), abs=EXACT)
    assert found.distance == pytest.approx(0.5, abs=EXACT)
    assert (found.first, found.second) == ("x1_m", "x2_m")


# x1_m to x2_m: 2.999 - 1.0 = 1.999 um. x1_s to x2_s: sqrt(1.5^2 + 1.5^2) = 2.121 um,
# which a check along the axes would take as 1.5 um.
def test_distance_just_under_two(tmp_path):
    found = measure(layouts.just_under_two(tmp_path / "case.gds"), CELL, TWO)
    assert found.distance == pytest.approx(1.999, abs=EXACT)
    assert found.distance < 2
    assert (found.first, found.second) == ("x1_m", "x2_m")


@pytest.mark.parametrize("gaps, pair", [((0.8, 1.1), ("x1_m", "x2_m")), ((1.1, 0.8), ("x2_m", "x3_m"))])
def test_closer_pair_wins_in_both_orders(tmp_path, gaps, pair):
    copies = {"x1": ("x1_m",), "x2": ("x2_m",), "x3": ("x3_m",)}
    found  = measure(layouts.three_in_row(tmp_path / "case.gds", *gaps), CELL, copies)
    assert found.distance == pytest.approx(0.8, abs=EXACT)
    assert (found.first, found.second) == pair


def test_pairs_within_a_copy_do_not_count(tmp_path):
    copies = {"x1": ("x1_m", "x1_mb"), "x2": ("x2_m",)}
    found  = measure(layouts.own_copy_closer(tmp_path / "case.gds"), CELL, copies)
    assert found.distance == pytest.approx(0.9, abs=EXACT)
    assert (found.first, found.second) == ("x1_mb", "x2_m")


# ------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------

def test_diffusion_reached_through_the_stack(tmp_path):
    found = measure(layouts.traced(tmp_path / "case.gds"), CELL, {"x1": ("x1_m",), "x2": ("x2_m",)})
    assert found.distance == pytest.approx(0.8, abs=EXACT)
    assert (found.first, found.second) == ("x1_m", "x2_m")


def test_net_without_diffusion_fails(tmp_path):
    path = layouts.traced(tmp_path / "case.gds", via2=False)
    with pytest.raises(SpacingError, match="storage net x2_m has no diffusion"):
        measure(path, CELL, {"x1": ("x1_m",), "x2": ("x2_m",)})


# ------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------

def test_missing_label_fails(tmp_path):
    path = layouts.hand_worked(tmp_path / "case.gds", omit=("x2_s",))
    with pytest.raises(SpacingError, match="storage label x2_s is missing from the layout"):
        measure(path, CELL, TWO)


def test_label_off_metal_fails(tmp_path):
    path = layouts.label_off_metal(tmp_path / "case.gds")
    with pytest.raises(SpacingError, match=r"storage label x2_m at \(2.500, 1.000\) lies on no Metal1"):
        measure(path, CELL, {"x1": ("x1_m",), "x2": ("x2_m",)})


def test_copies_on_one_net_fail(tmp_path):
    path = layouts.copies_shorted(tmp_path / "case.gds")
    with pytest.raises(SpacingError, match="storage labels x1_m and x2_m of different copies lie on one net"):
        measure(path, CELL, {"x1": ("x1_m",), "x2": ("x2_m",)})


@pytest.mark.parametrize("copies", [{"x1": ("x1_m", "x1_s")}, {"x1": ("x1_m",), "x2": ()}, {}])
def test_fewer_than_two_copies_fail(tmp_path, copies):
    path = layouts.hand_worked(tmp_path / "case.gds")
    with pytest.raises(SpacingError, match="fewer than two copies have storage labels"):
        measure(path, CELL, copies)


def test_label_of_two_copies_fails(tmp_path):
    path = layouts.hand_worked(tmp_path / "case.gds")
    with pytest.raises(SpacingError, match="storage label x1_m is given for x1 and x2"):
        measure(path, CELL, {"x1": ("x1_m",), "x2": ("x1_m", "x2_m")})


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SpacingError, match="no GDS file"):
        measure(tmp_path / "nothere.gds", CELL, TWO)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nBGNLIB\n")
    with pytest.raises(SpacingError, match="not readable as a layout"):
        measure(path, CELL, TWO)


def test_missing_cell_fails(tmp_path):
    path = layouts.hand_worked(tmp_path / "case.gds")
    with pytest.raises(SpacingError, match=f"no cell other \\(top cells {CELL}\\)"):
        measure(path, "other", TWO)


# ------------------------------------------------------------------
# Build report
# ------------------------------------------------------------------

def run_build(folder, monkeypatch, drawing):
    recipe = SimpleNamespace(DIRECTIONS={})
    copies = {"x1": ("x1_m",), "x2": ("x2_m",)}
    monkeypatch.setattr(build, "generate_cell", lambda cell, cells_folder, rules: (drawing, recipe, "", copies))
    return build.main(["flop", "--build", str(folder)])


def test_build_reports_the_spacing(tmp_path, monkeypatch):
    assert run_build(tmp_path, monkeypatch, layouts.drawing("flop")) == 0
    report = (tmp_path / "reports" / "flop.txt").read_text()
    assert report == "spacing     0.600 um between copies, at x1_m and x2_m\n"


def test_failed_measurement_fails_the_build(tmp_path, monkeypatch, capsys):
    assert run_build(tmp_path, monkeypatch, layouts.drawing("flop", labelled=False)) == 1
    assert "error: flop: storage label x1_m is missing from the layout" in capsys.readouterr().err
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]
